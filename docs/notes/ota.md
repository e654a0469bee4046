# ota: design failures

## Transconductance too low with the first input pair
- What failed: the first cut (hv NMOS pair 20/1 um, 3.1 kohm source degeneration, 1:2 output
  mirrors) gave Gm = 44 to 59 uS at tt instead of 100 uS (hand DC run).
- Cause: at 20 uA a side the 20/1 um hv NMOS sits in moderate inversion with a large body effect
  (source at 0.9 V): gm was only about 125 uS per device, so 1/gm dominated the degeneration.
- Fix: 160/0.5 um input devices (weak inversion, gm about 0.9 mS at 40 uA) with about 1 kohm of
  rppd degeneration and an 80 uA tail; output mirrors at 2:8.

## Output resistance too low
- What failed: with uncascoded 4/4 um hv NMOS on the pull side, the output resistance at vctrl =
  0.6 V was 2.5 to 4.4 Mohm, below the 5 Mohm target (hand DC run; the PMOS side measured 2.6 Gohm
  through its cascode, so the NMOS side set it). lv NMOS in place of hv NMOS was worse (1.5 to 1.7 Mohm).
- Cause: the pull-side NMOS carried 10 to 20 uA at VDS near its knee.
- Fix: a wide-swing cascoded NMOS mirror (Mnd/Mndc -> Mno/Mnoc, 32/4 um, bottom devices at VDS =
  0.1 V set by Mcn and Rn) and output branches scaled to 10 uA (2:8 of the 40 uA a side). Rout is now
  10 to 19 Mohm at 0.6 to 1.0 V over the corners.
- Open: at vctrl = 0.2 V the NMOS cascode leaves saturation and Rout falls to 0.16 to 0.45 Mohm; Gm
  there is still within 2 % of its mid-range value (benches/ota.sp, gm_o02_us).

## Tristate DC solution failed at ss, -40 C
- What failed: benches/ota.sp's operating point with en low at the slow corner and -40 C reported
  "gmin stepping failed / source stepping failed" and then a meaningless solution (about 10 uA of
  VCC current and 22 nA of output "leakage"); the transient of the same circuit, en falling, settles at
  1.8 nA of VCC current.
- Cause: two things. In the ota, the tail node and the nodes between stacked off devices floated
  once the tail was cut by a series switch: at -40 C the only currents on them are ~1e-20 A leakages.
  In the bench, the bias cells' self-biased core has a second (zero-current) DC state, which the
  operating point could not resolve at that corner.
- Fix: the ota now cuts the tail at its gate (nt to VSS), pulls the tail node to VCC (Stl) and ties
  po, pt, nos and nds to their rails in tristate (Spo, Spt, Snos, Snds), so no node floats; the bench
  gives .nodeset initial guesses for the bias cores' running state. With ideal 50 uA ib sources the
  fixed ota's tristate operating point converges at ss, -40 C without help (hand run).
