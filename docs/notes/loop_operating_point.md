# The closed-loop decks' operating point

## First cut: no operating point, a power-up run as the only way in
What failed: the whole analog loop (spice/ebsc_analog.spice in benches/loop.sp) and the loaded tank
(benches/loop_tank.sp) had no DC operating point in ngspice at tt: plain Newton, dynamic and true gmin
stepping, source stepping and the transient-op fallback all failed, usually after "The temperature
limiting function received NaN" and with "trouble with xbias.xq2". The first cut found its DC state by a
power-up transient (supplies ramped from zero in 2 ns, VCO off, 800 ns for the bias cell to start) whose
last node voltages became .nodeset guesses, and still found none at slow ("trouble with xbias.xq2") and
fast ("trouble with xout.xqr").

Cause, as far as seen: several cells had parts whose DC state only leakage or a latch defined (the
detector's pair emitters, refbuf's /4 with its reset tied off, the level shifters of bias, ota and cspd,
the outbuf's latches). Those are repaired in the cells (their headers and notes), and each cell alone
now finds a plain operating point at tt, slow and fast. The decks as a whole still do not.

## Repaired cells: the tank deck's operating point still fails
What failed: benches/loop_tank.sp with the repaired cells, at tt (hand runs of the decks that
`signoff sim signoff/ebsampleclock.toml loop --corner tt` wrote, 2026-12-19):
- band 15 and band 7 at vctrl 0.6 V: the plain operating point fails with KLU ("singular matrix: check
  node xout.egc", then "Transient op failed, timestep too small") and with the sparse solver (after the
  self-heating NaN, every stepping method fails);
- with selft = 0 forced on all 65 HBTs of the deck (a test copy of the cell netlists, not kept) there is
  no NaN, but the operating point still fails: self-heating is not the cause;
- taking single blocks out of the deck (the outbuf, or the cspd) lets band 15 converge, taking out the
  dividers does not: the failure is not in one cell, the solver's path through the whole deck decides;
- `.options itl1=1000 gminsteps=100 srcsteps=100`, `gmin=1e-11` and `rshunt=1e12` did not help;
  `rshunt=1e9` (1 Gohm from every node to ground) did: band 7 converged;
- bands 11 and 12 failed even with rshunt = 1e9, at the bias cell's core ("trouble with xbias.xq2",
  its HBTs already at selft = 0); the same op with .nodeset on the core's nodes b, c, g (their values from
  the bias cell alone) converged.

Cause: not found in one place. The bias core (a self-biased loop with a start-up) is where the solver
stalls most often; the rest is the size of the deck. A guess, not seen: Newton steps through the latches
of the dividers and the outbuf pull the bias core's loop into its degenerate region.

Fix, in benches/loop.py (`Bench.run`): each run's operating point is sought in stages, and the stage
that served is printed (loop.op_stage_worst: 0 plain, 1 guided, 2 sparse, 3 power-up):
1. plain: the circuit alone, KLU (skipped for the rest of the bench once it failed for that deck);
2. guided: an aided op of the same deck and parameters, with rshunt = 1 Gohm and .nodeset on the bias
   core from the bias cell's own op at the corner, gives starting guesses; the run proper (no rshunt: the
   circuit as drawn) starts from them with KLU. ngspice 45 with KLU aborts ("doAnalyses: out of memory",
   seen on this deck) when a .nodeset sits on a node that only OSDI devices touch, so the guided stage
   sets guesses only on nodes that a built-in device touches (`builtin_nodes`: ideal bench sources and
   passives, the kit's cap_cmim and npn13G2);
3. sparse: the same guesses on every node, with the sparse solver;
4. power-up: the first cut's power-up transient as the source of the guesses, sparse solver.
In the first run at tt (2026-12-19) the tank runs all converged in the guided stage.

Not fixed: the plain operating point of the decks. The bias core no longer has an off state for gmin
stepping to follow (docs/notes/bias.md, 2026-12-19 hand runs): bias + outbuf converges plainly at 9 of 9
corner/temperature points and the tank deck (band 7) at 8 of 9, the whole loop deck at none of tt 27 C,
slow 105 C, fast -40 C; the guided stages stay.

## The whole sign-off run of 2026-12-19 (CI, schematic, 320 ns closed-loop runs)
- tt, ratio 32: every tank run converged in the guided stage, the timing run in the aided stage (rshunt
  in the run); its closed-loop run starts from the aided stage.
- tt, ratio 31: the timing run's aided op failed ("trouble with xana.xbias.xq2") and its power-up
  transient stopped at 354 ns ("Timestep too small ... trouble with xana.xvco.xqt6", a tail device of the
  oscillator, which runs with self-heating): no closed-loop run, lock_ratio31 has no value.
- slow: the first tank run found no operating point in any stage (bias core); no value at slow.
- fast: the first plain tank run that converged printed a "singular matrix" warning of the gmin
  stepping, which the bench took for a failure and stopped. Fixed: such a warning fails a run only where
  no solution followed; the next run goes on at fast.
Next: the same guided start in the oscillator and model benches; selft = 0 on the oscillator's tail
devices (their heating to be estimated first); a cheaper loop deck, so that the power-up fallback costs
less.

## Power-up at ratio 31 stalled on a tail device of the oscillator
What failed: `signoff sim signoff/ebsampleclock.toml loop --corner tt` (ratio 31 point, 2026-12-19,
schematic): the holdover run's aided op failed ("trouble with xana.xbias.xq2", every node NaN) and its
power-up fallback stopped at 354 ns with "Timestep too small ... trouble with xana.xvco.xqt6", one of the
six tail devices, the same as in the CI run before.
Cause: not shown. A guess: the tail devices' self-heating networks (thermal nodes) make the power-up
stiff; they heat by only 0.63 K at tt 105 C (the model's temperature node, benches/vco.sp op).
Fix: the tail Qt1-Qt6, its reference Qr and the follower Qf run with selft = 0 (cells/vco.sch header,
with the heating figures); the bias cell's operating point is reworked in its own note. To confirm on
the next loop run at ratio 31.

## The loop deck at ratio 31, slow and fast after the cells were cut (2026-12-19)
What failed: `signoff sim signoff/ebsampleclock.toml loop --corner tt --at ratio=31` and the same at slow and
fast (ratio 32): every stage of benches/loop.py failed for the holdover runs (plain, guided, sparse,
aided: "Transient op failed, timestep too small"), and the power-up fallback stopped at 100-190 ns with
"Timestep too small; timestep = 1.25e-22" on a self-heating HBT: xana.xvco.xq1 or xq2 (the core pair);
with selft = 0 on the core pair in a scratch copy, at the same instant on xana.xcspd.xqdn.
Seen by hand runs of the same decks (ratio 31 at tt): the first holdover deck converges plainly in 7 s
with the 0.3 pC pump and fails with the 0.9 pC pump, the rest of the deck unchanged; at slow the deck's
`op` (which drops the .ic on vctrl) converges plainly in 15 s while the transient's op with the .ic does
not, even from .nodeset guesses on all 787 nodes of that op.
Cause: not found. A guess: the deck has nodes that only leakage or a forced node defines at DC, so that
small changes of the circuit move ngspice's op search between converging and not.
Changes in benches/loop.py: each loop-deck run writes its operating point (a one-step transient with
every node saved), which later runs of the same band use as guesses; the guesses start with ngspice's own
op of the deck before the aided one.
Open: lock_ratio31, lock_corners, ref_spur and agreement at slow and fast have no value while these
operating points fail.

## slow: no stage found the loop deck's operating point; a forced start from a power-up state
What failed: `signoff sim signoff/ebsampleclock.toml loop --corner slow` (2026-12-19, schematic, band 3,
vinit 0.483 V): every stage failed for the first holdover run (plain, guesses, guided, sparse, aided), each
ending in the transient op's "Timestep too small; trouble with xana.xbias.xq2"; the old power-up fallback
(VCO off, reference running) ran to its end, and the op from its node voltages failed the same way.
Hand runs of that deck (copies in a scratch folder, sparse solver unless named):
- op and transient op, with and without the .ic on vctrl: all fail; the direct Newton step prints "The
  temperature limiting function received NaN" (a self-heating HBT) before gmin stepping;
- with selft = 0 on all 65 HBTs: no NaN, and the op still fails at xana.xbias.xq2;
- taking out any one group (tspcdiv, pfd and cp, refbuf and pulsegen, ota, outbuf; their outputs tied
  through 1 Mohm, the bias outputs loaded with rppd): all six still fail;
- itl1 = 500; gminsteps = srcsteps = 50; gmin = 1e-9; rshunt = 1e8; rshunt = 1e7 with gmin = 1e-10;
  srcsteps = 200 with noopiter; optran with gear over 600 ns: all fail;
- the old power-up's last state holds the refbuf and pulse generator mid-edge (the reference was running)
  and the VCO off, so it was no DC state of the run's circuit; a power-up at the run's own settings (VCO on,
  no kick, no reference edge, 400 ns, gear, uic) ends at a DC state (its last nanosecond moves no node by
  more than 18 mV, the core's self-heating nodes by 18 mK), and even with .nodeset on all 787 nodes from it
  the op fails.
- .ic (no uic) on every node from that power-up state: ngspice finds the initial solution (it solves only
  the devices' inner nodes), and the transient runs. Three things had to be left free: the coil's inner
  nodes (its inductors are shorts at DC: forcing both ends from rounded values drove -2431 A), the kit
  capacitors' inner node (NAME.1, 55 mohm from the plate), and vctrl with the nodes that follow it (in a
  power-up with vctrl near 0 V, cp's preset divider node pn and the filter's plate were forced far from
  the preset and pulled vctrl from 0.483 V to 0.22 V in 2 ns). Held at the preset in the power-up run by two
  bench sources through 100 ohm (vctrl and the filter's inner plate), the 10 ns holdover from the forced
  start ran at 7.99942 GHz with vctrl moving 1.8 mV and the filter plate 0.02 mV.
Cause: not found. The DC state exists (the power-up reaches it and the forced initial solution holds it),
but Newton from any start, even from that state as .nodeset, diverges; a guess: the direct step from a
.nodeset start moves the devices' inner nodes (PSP's, VBIC's) far before the first iteration, and the
deck's latches at their balanced DC point (the dividers' and pfd's gates sit at 0.69 V with the tank
balanced) leave the Jacobian near singular.
Fix, in benches/loop.py: the last stage (powerup) runs the power-up at the run's own settings (power_up:
pu = 1, kick = 0, no reference edge, OTA and helper off, vctrl and the filter's plate held by the bench
sources through 100 ohm in that run only) and forces the run's initial solution with .ic on its node
voltages (forced_lines; sparse solver: ngspice 45 with KLU aborts on an .ic of an OSDI-only node); the
deck's later runs start at that stage. The kick that starts the tank and every setting of the run proper
are unchanged.

## The forced start moves the agreement at slow (sign-off runs of 2026-12-19, schematic)
What failed: row agreement at slow, 55.5 % in the sign-off run of commit 889dea7, where every loop-deck run at
slow started from the forced power-up state (op stage powerup), against 10.6 % in the run of commit d01a9cd,
where the loop deck's plain operating point converged at slow (no stage message), with the same model and
the same loop deck; a hand run with the forced start (`signoff sim ... agreement --corner slow`) gave 61.6 %.
Between the two commits only the drawings of cells/pulsegen.sch and cells/cspd.sch changed (their netlists
are the same device for device, in another order), which is enough to move ngspice's op search between
converging and not. lock_corners at slow stayed met in both (9.45 ppm with the forced start).
Cause: not found; the phase records of the two runs are not compared yet. A guess: a node that the forced
initial solution leaves away from its DC value (the OTA's or the detector's held nodes, or the filter's
plate) relaxes during the first reference cycles and adds to the step that the model does not see.
Next: compare the two runs' phase records and the first 20 ns of vctrl, pd_p/pd_n and the OTA's output node.
Compared on 2026-12-20, the cause seen and fixed: the next section.

## The forced start left the detector's held outputs 0.75 V low (cause of the agreement at slow)
What failed: row agreement at slow, 55.5 % in the sign-off run of commit 889dea7 (forced power-up start, above).
Compared (hand reads of saved runs, 2026-12-20, schematic, slow, ratio 32, band 3):
- the loop bench's own run at slow of 2026-12-19 (`signoff sim signoff/ebsampleclock.toml loop --corner slow`,
  vinit 0.48679 V), in which the loop deck's plain operating point served: its phase record against the model
  of the sign-off run's record (benches/model.py compare(), by hand) gives 10.6 % over its 57 edges, worst at
  edge 12, the same as the run of commit d01a9cd; vctrl fell 13.8 mV by edge 2 and stayed within 0.473-0.475 V
  over edges 2-12.
- the sign-off run's forced start (vinit 0.48576 V): vctrl fell 20.8 / 31.5 / 43.2 / 51.4 / 52.8 mV by edges 1-5
  (the model 11.0 / 13.3 / 14.2 / 14.4 / 14.2 mV) and the phase climbed 4.3-4.8 ps per edge over edges 4-8
  (the model 1.6), overshooting to 22.6 ps against its end at 18.7 ps.
- the two operating points node for node (loop.op.raw of each run; 789 nodes): 36 differ by more than 20 mV.
  The detector's held outputs pd_p/pd_n: 0.793 V forced against 1.536 V (the reset level vrst is 1.539 V), and
  with them the OTA's input pair sources s1/s2 and tail tl (0.14 / 0.12 V against 0.73 / 0.71 V); div and
  the tspcdiv's inner nodes (div 0.69 V, the divider at its balanced point with the tank at rest, against
  1.14 V); the core pair's thermal nodes by 0.2 K. The filter's plate vz, vctrl, the bias cell's outputs
  (ib_*, within 20 mV) and the OTA's mirror gates (x1, x2, nd, vcn, vcp) agree; the pfd's dn is set in both.
- a hand rerun of the sign-off run's loop deck (its loop.sp and cells, 64 ns, build/work, 2026-12-20) with
  vctrl, vz, pd_p, pd_n, rst, samp, the OTA's o, dm, enh, s1, tl, nd, x1, x2, vcn, vcp, the bias outputs
  ib_ota, ib_cspd, ib_cp, ib_vco, cspd's vrst, vlo, na, vb1, em, ref4, div, up, dn, dz and the cp's gu, gd,
  qu, qd saved. Before the first reference edge pd_p/pd_n rise by only 0.33 mV/ns (their one DC path, the
  keepers Mkp/Mkn of cells/cspd.sch, has a time constant of about 2 us at slow). From the first reset on,
  each reset shares charge with vrst (which dips from 1.539 to 1.46-1.49 V) and lifts the common mode by
  50-65 mV per reference cycle: 0.89 / 0.96 / 1.02 / 1.07 / 1.13 / 1.18 / 1.22 / 1.27 / 1.31 / 1.35 V just
  before the samples of edges 0-9. At that common mode the reset does not clear the held difference:
  pd_n - pd_p just before each sample was -0.7 / 30.0 / 58.3 / 80.4 / 86.6 / 72.1 / 45.4 / 21.2 / 7.1 / 1.2 mV
  (edges 0-9), and 1.5 ns after each sample 31 / 61 / 90 / 111 / 115 / 96 / 62 / 30 / 8 / -5 mV: the detector
  added each sample to the last one's, so the OTA drove vctrl with up to 3.7 times the held difference of the
  phase error (31 mV at edge 0). A guess at why the reset fails there: the equaliser Mre and the switches
  Mrp/Mrn are hv PMOS with their gates at 0 V, and with both sides near 0.9-1.2 V the equaliser's
  source-gate voltage is near the hv PMOS threshold at slow, 105 C. The cp fired no pulse (its switch gates qu and qd
  stayed at 0: dn was high from the start and fell at 28.8 ns, which took gd to -0.86 V, and the one-shot fires
  on a rising edge only); the bias outputs ib_ota, ib_cspd, ib_cp and ib_vco stayed within 18 mV (their ripple).
- the same hand run started from a power-up with pd_p and pd_n tied to vrst through 100 ohm (the fix below;
  power-up 20 s, 400 ns): pd_p/pd_n start at 1.540 V, the difference left before each sample is 0.8-1.0 mV,
  the held difference 31.0 / 32.1 / 31.9 / 31.0 / 30.1 mV over edges 0-4, vctrl falls 12.7 mV by edge 2 and
  stays at 0.473-0.474 V (as the plain-op run), and the phase against the model differs by 0.2 / -0.6 / -0.7 /
  -1.1 / -1.4 / -1.8 / -2.0 / -2.3 / -2.3 / -2.4 ps over edges 1-10 (the plain-op run: -0.7 ... -2.8 ps).
Cause (seen): the forced start's power-up, with no reference and so no reset, left the detector's held outputs
at 0.79 V instead of their DC level (the reset level, 1.54 V at slow); the model and the plain operating point
both start the detector at its reset level. The tt and fast runs started from the guided stage, whose op puts
pd_p/pd_n at vrst (1.621 / 1.702 V), which is why only slow moved. In the chip the reference runs from the
start, so the resets bring the common mode up within about 15 reference cycles (60 ns), inside the logic's
start wait; this is a defect of the bench's start, not of the loop.
Fix, in benches/loop.py (POWERUP_HOLDS, powerup_hold_lines): the power-up run also ties pd_p and pd_n to the
detector's own vrst through 100 ohm, as its reset switches would hold them; the run proper still starts from
that state by forced_lines, with nothing held. The divider's balanced start (div 0.69 V) is left as it is: the
timing run starts the same way, and the phase records with the fix agree without it.

## A failing guess op took 3.8 minutes (2026-12-20, slow)
What failed: at slow and at tt ratio 31 the two `op` runs of guesses() (the deck alone, then with rshunt) failed
before the powerup stage served, 3.8 and 3.7 minutes each (`signoff sim ... loop --corner slow`, 22:48 UTC).
Cause (seen, time-stamped log of the same deck): the iteration, gmin stepping and source stepping failed within
24 s; ngspice 45's transient op (10 us from zero, steps up to 100 ns) ran the rest and ended "timestep too
small". No kept log holds a transient op that served.
Fix, in benches/loop.py (GUESS_OPTRAN): the guesses' op deselects that rung alone (`optran 1 1 1 0 10u 0`); an op
that converges by its stepping gives the same raw file; the failing ones took 26 and 30 s in the run at slow,
ratio 31 of 23:24 UTC. Also: the powerup stage's runs write no operating point first (the deck's later runs take
no guesses; the waveforms are the same to the last digit). Details and times: docs/notes/ci_time.md.
