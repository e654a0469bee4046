# refbuf: AC-coupled self-biased input settled too slowly

**What failed.** The first refbuf took ref_in through a 1 pF cmim onto an inv_1 biased at its switching
point by a 100 kohm rppd from its output (to accept a sine of any level). In the detector bench
(benches/cspd.sp, tt, schematic) ref_ck came out with a 1 ns high / 3 ns low duty cycle for the first
cycles, the reset phase rst overlapped the next samp, and the coupled input node swung 0.57 to 1.78 V.

**Cause.** The operating point puts the input node at the switching point while ref_in sits at 0 V, so the
low level of the coupled square sits on the threshold until the bias re-centres with the feedback time
constant (Rf / (1 + A) x Cin, about 17 ns), far longer than a short bench; and a 0..VDD square coupled onto
a node at VDD/2 drives the lv gates to 1.8 V, beyond VDD + 10 %.

**Fix.** The input is DC-coupled (inv_1 on ref_in): the contract drives ref_in 0..VDD, and a 0..VDD sine still
squares at about VDD/2. A sine of another level would need a settling-aware AC coupling, not attempted.
