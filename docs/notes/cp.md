# cp: design failures

## Mirror current moved 38 to 69 uA over the output range; ib pin below 0.4 V
- Failed: first cut with NMOS mirrors 16/0.5 um (ng 4): at tt the down current went from 38 uA (0.1 V) to
  69 uA (1.1 V), up and down differed by 8 % at 0.6 V, and the ib pin sat at 0.36 V (contract 0.4 to 1.0 V).
- Cause: drain-induced barrier lowering at L = 0.5 um, and a diode too wide for 50 uA (near weak inversion).
- Fix: NMOS 8/2 um (pin 0.45 to 0.6 V over corners), PMOS 128/1 um; MN1 4 % narrower than MN0 for its higher
  drain voltage.

## Source switches kicked the PMOS bias
- Failed (by analysis, before simulation): with switches at the rails the large mirror devices' gate-source
  capacitance (about 0.6 pF for MP2) couples each switching edge onto pb.
- Fix: current steering at the drains; MP2 and MN2 conduct all the time.

## Pump swallowed about 0.16 ns of each pulse
- Failed: with the steered currents dumped to the rails (PMOS dump to VSS, NMOS dump to VDD), the charge per
  cycle at tt grew only after the pfd's up pulse was 0.16 ns wide; the dead zone measured on the charge was
  about 0.5 to 0.6 ns.
- Cause: dpu sat at about 0.45 V and dnd at about 0.8 V while dumping; on steering to vctrl (0.6 V) the
  mirror current first recharges its own drain capacitance (about 0.1 pF for the wide MP2).
- Fix: dump diodes (MDU NMOS 4/0.5 um, MDD PMOS 16/0.5 um) hold dpu and dnd at about 0.5 to 0.65 V.
