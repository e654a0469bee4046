# cspd: low gain and a late window with the first switch drive

**What failed.** In the first full detector run (benches/cspd.sp, tt, schematic, samp about 60 ps at
VDD/2 with a 1.0 V peak), the held output swung only +-15 mV with flat tops over +-15 ps: kpd about
1.1 mV/ps, zero crossing (offset) at about +28 ps.

**Cause.** The current flowed for only about 30 ps, starting late: (a) the local inverter making sampb for
the dump switch M5 (PMOS 3 um, NMOS 1.5 um) fell about 45 ps after samp rose, so the current moved to the
sampling pair only where samp crossed sampb; (b) the pair's emitter node em floats up to about 0.85 V
while the pair is off, is kicked further up through M4's gate-drain capacitance when samp rises, and
must slew back to about 0.35 V before the pair conducts; (c) the triangular samp barely turned M4 on.

**Fix (this cut).** A stronger sampb inverter (PMOS 4 um, NMOS 3 um), a stronger and slightly wider samp
(about 77 ps at VDD/2, 1.1 V peak, see docs/notes/pulsegen.md): +-47 mV, kpd 2.85 mV/ps, offset
+16.6 ps at tt. The offset is the part (b) above and is quoted untrimmed. Not done: a clamp that keeps
em near its conducting level while the pair is off without leaking charge onto the outputs.

# cspd: no operating point at the slow corner

**What failed.** benches/cspd.sp at the slow corner (ss, 105 C, VCC 2.375 V) stopped at the operating
point ("timestep too small", NaN on every node, first trouble reported at the bias diode Qd2); the cspd
alone, or the OTA alone with fixed inputs, solved.

**Cause.** With samp and rst low, out_p/out_n are high-impedance nodes (cascode collectors, off reset
switches, OTA gates): only leakage defines their DC level, and the Newton iteration wandered off.

**Fix.** Two weak always-on hv PMOS keepers (0.3/10 um, gate at VSS, about 0.6 Mohm) from vrst to each
output: the outputs now sit at vrst at the operating point; over the 2.5 ns hold they lose about 1 % of
the held difference. The same run showed the tail node at 0.12-0.14 V at slow (switch drop about
0.13 V); a 2 kohm rppd under vr (Rr) lifts the pair emitters by about 0.1 V.

# cspd: floating pair nodes in the hold state, and the tank deck's operating point

**What failed.** The tank deck that benches/loop.py runs before the closed loop (cspd with samp = rst = 0)
stopped at its transient operating point at tt ("temperature limiting function received NaN", gmin
stepping, source stepping and the transient op all failing), while the same deck with rst held high
solved. With samp low the sampling pair carries no current, so em, xp and xn are set only by junction
leakage (em about 0.9 V at tt): a cell node with no defined DC level.

**Cause.** Not mainly the cspd. Hand runs of that deck (tt, schematic, build/work) show that its plain
operating point (the `op` command) solves with this cell in the samp = rst = 0 state; that the step that
fails is the transient operating point under `.ic v(lp)=vcc+0.03 v(ln)=vcc-0.03`; that this step also
fails with the cspd removed (ib_cspd into a resistor), and passes with the cspd in but the outbuf removed;
and that without the `.ic` line the deck solves and its transient runs. The outcome flips with small
changes anywhere in the deck, so it is not a test of one cell.

**Tried and rejected.** Mlk, an lv NMOS 0.15/30 um with gate at VDD (about 2 Mohm) from em to ed, so that
the pair always conducts about 0.3 uA through the dump side (keepers supply it; outputs 80-100 mV below
vrst at DC, em at about 0.6 V). The cell alone then solved at tt, slow and fast with samp and rst at
0/0, 0/1 and 1/0, but the tank deck's `.ic` operating point failed at all three corners in both rst
states, and the detector bench moved: kpd 2.84 mV/ps, offset +22.0 ps at tt; kpd 1.20 mV/ps, offset
+39.9 ps at fast (signoff sim, cspd bench, schematic). The cell is kept as it was.

**Fix.** Open: the `.ic` line of the tank deck (kick the tank another way, or solve the operating point
without it); a cell-side clamp of em that does not move the window is still to be found.

# cspd: emitter switching, floating pair nodes, the level shifter and the corner spread of the gain

**What failed.** On the landed cell (reruns of benches/cspd.sp at tt, slow and fast, schematic): Kpd
1.1 / 2.7 / 2.4 mV/ps (fast / tt / slow), 2.5x over the corners; em, xp and xn floated while samp was
low and slewing them took 20-36 % of the tail's charge; the header's 2 I / Cs = 6.4 mV/ps did not give
the measured 2.7 mV/ps (0.52 of the 0.8 mA flowed at the lock instant, 377 fF with the OTA gates); the
cell's floating nodes and its VDD-to-VCC latch were among the causes of the closed loop having no DC
operating point at slow and fast.

**Cause.** The pair was switched at its emitters (M4/M5 on the tail), so it carried no current outside
samp and its nodes were set only by leakage; the triangular samp never turned M4 fully on; the gain
followed the window width (a gate delay, 47-123 ps).

**Fix.** The pair now conducts the tail at all times and its collector currents are steered by two
cascode pairs (outputs / dump) whose bases are moved by samp through coupling capacitors; the window is
bias-tracked and flat-topped (docs/notes/pulsegen.md); the reset switches are driven from VDD with vrst
= 0.65 VCC (no level shifter). After the fix (signoff sim signoff/ebsampleclock.toml cspd, schematic,
2026-12-19, OTA load as a 150 fF cmim estimate): Kpd 2.43 / 1.73 / 2.63 mV/ps at tt / slow / fast
(1.5x over the corners instead of 2.5x), offset 16.1 / 15.5 / 13.2 ps, 0.41 ps one sigma of mismatch at
tt (8 samples), output common mode 1.62 / 1.53 / 1.70 V, hold share 0.83 / 0.74 / 0.88. The cell
alone finds its operating point (`op`, default options; hand runs) at tt, slow and fast with samp/rst
at 0/0, 0/1, 1/0 and 1/1, through ngspice's own gmin stepping after the first Newton attempt and with
the kit HBT's message "temperature limiting function received NaN" once per run, as the landed cell
did.

**What failed while sizing (hand runs, build/work, schematic).**
- Level shifters for the reset gate: a ratioed pull-down with a PMOS pull-up, a cross-coupled latch and
  a mirror shifter all moved rstn 0.35-0.6 ns after rst (waveforms of ls, lz, lsb, rstn at tt: each hv
  inverter stage took 100-170 ps); the latch also needs its ratio to define its DC state. Fix: no
  shifter; vrst is low enough (1.54-1.70 V) that the hv PMOS switches are off with their gates at VDD.
- Steering offset of 0.3 V between sd and so in the hold: at slow (105 C) the held outputs sat at a
  common mode of 1.27 V instead of about 1.5 V (first slow sweep). Cause (operating point at slow): the
  output cascodes had VBE = 0.40 V in the hold, passing about 1e-4 of the tail (35 nA) into the outputs
  for the whole period. Fix: 0.45 V offset (Rb 9 kohm); the slow common mode is then 1.52 V.
- Reset residual 0.28 (benches/cspd.sp, tt, schematic, 2026-12-19): 28 % of a held difference was left
  after the 0.36 ns reset. Cause: the equaliser Mre (16 um) has a time constant of about 0.25 ns with
  the 250 fF differential load (residual e^-1.4). Fix: Mre 32 um, driver 8/4 um, reset 2 stages longer
  (rst = NOR(r1, d7)); after the fix 0.08 / 0.05 / 0.06 at tt / slow / fast.

**Still open.**
- The gain's formula: the bench's i_eff (kpd * c_eff / 2) is about 1.6 x the tail current 9 x ib, while
  the common-mode charge drawn per sample (qcm_fc, 4.7 fC per side at tt) is only a third of
  I_tail * W / 2. So the window that steers the tail fully is shorter than samp (the dump base sd falls
  about 30 ps after so rises and more slowly, waveforms of so and sd at tt), and the slope at the lock
  point exceeds 2 I_tail / C_eff. The cause of the excess slope is not yet seen (guess: the charge of
  the cascode emitter nodes xp/xn, which follow the bases so/sd and swing 0.4 V at the window's end).
  i_eff / I_tail = 1.36 / 1.19 / 1.18 and qcm_fc = 5.8 / 6.7 / 3.2 fC at tt / slow / fast. The header's
  formula Kpd = 2 k I_tail / c_eff carries k = 1.25 as a measured factor (within 9 % at each corner).
- The largest HBT collector-emitter voltage over the sweep is 1.71 V at fast (1.67 at tt), above the
  1.4-1.6 V BVCEO; which device is not printed by the bench (guess: a dump cascode while its emitter
  node dips at the window's end). Not fixed.
- Kpd spread: slow is about 0.7 x tt (bias current 0.87 x at slow, c_eff 1.1 x, window 1.2 x), outside
  the +-20 % aim; >= 1.5 mV/ps holds.
- vbc_fwd_max_v about 0.69 V at tt: at the window's end so falls faster than sd rises, both cascode
  bases are low for about 10 ps and the conducting side's x node dips to about 0.67 V while its base
  peaks at 1.35 V (waveforms of xn, bn, so, sd). A faster sd edge (a stronger sampb inverter or a
  smaller Cfd) would shorten it.

# cspd: layout (layout/cspd.tcl)

**What is drawn.** layout/cspd.tcl, a Magic Tcl script of this block alone (`make layout` writes
build/gds/cspd.gds; docs/plot_layout.py draws docs/layout_cspd.png from it). One row of devices above
one routing channel and one row of MIM capacitors below it: every device terminal drops on Metal2 to
its net's Metal3 track, every capacitor plate rises on Metal5 to the same track. MOS, rppd ('bar 0')
and cap_cmim come from Magic's sg13g2 generators; npn13G2 is the kit's cell from sg13g2_pr.gds read
after `gds readonly true`. Left to right: reset inverter, hv PMOS reset switches/equaliser/keepers
(one NWell on VCC), sample inverter, Rbo/Rbd, the core Qcp Qcn Qdp Qdn and the pair Qp Qn in a
closed ptap ring on VSS at the core's far end from the pulse path (rst and samp enter from the left,
the pulse generator's side), Rbp/Rbn, the tail (9 units), the NMOS bias, the bias resistors (Rc as
3 x 36 um and R2 as 2 x 37 um straight segments in series), the mirror Mp0/Mp1 and Qd2/Qd1. Each
HBT pair side by side in one orientation; Csp/Csn split in two halves each and placed A B B A. The
estimated wire loads Cw_* are not drawn: in this cut the layout was matched against
build/netlists/cspd.lvs.spice, the schematic's netlist less Cw_*; since 2026-12-20 the schematic has no
Cw_* and the layout is matched against it directly (next section). 18849 um2 (signoff figure
cspd.area_um2; 18891 um2 with the larger Cko/Ckd of the next section).

**Results** (2026-12-19, local signoff/ebsc_sampler.toml: cells pulsegen with layout "" and cspd;
bias and refbuf from their schematics through build/netlists/ebsc_sampler_fixture.spice):
`signoff run signoff/ebsc_sampler.toml --only lock,drc,lvs,pex`: lock pass, drc pass (no violation in
the kit's deck), lvs pass (47 devices and 10 ports match), pex pass; lef not applicable.
`signoff extract signoff/ebsc_sampler.toml cspd`, then benches/cspd.sp on the extracted cspd
(pulsegen, bias, refbuf: schematics), `signoff sim signoff/ebsc_sampler.toml cspd --corner C`, and
the same with `--schematic` for the schematic column:

| corner | kpd mV/ps extracted | kpd schematic | offset ps extracted (schematic) | c_eff fF extracted (schematic) | i_eff / I_tail extracted (schematic) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.90 | 2.65 | 12.5 (17.2) | 538 (502) | 1.14 (1.48) |
| slow | 1.39 | 1.91 | 10.3 (17.4) | 586 | 1.04 |
| fast | 1.24 | 2.85 | 8.6 | 489 | 0.60 |

The limit (kpd >= 1.5 mV/ps at every corner, extracted) is met at tt and missed at slow and fast.
Extracted wiring on the nets that set the gain (fF, Magic, capacitance only): so 9.5, sd 9.2,
sampb 7.6, samp 7.7, xp 8.1, xn 8.3, bp 6.2, bn 5.8, em 32.6, out_p 30.2, out_n 29.0.
At fast the held output against the edge time is not the schematic's near-sine: per phase step of
7.8 ps it rises by 18.4 mV into the zero crossing and by 9.7, 6.9 and 10.2 mV after it (schematic:
22, 16.6, 11.4, 12.7), so the slope the bench reads at its crossing is the flat part; the peak
(44.8 mV) is close to the schematic's (55 mV). Seen in a hand run at fast, phase 67.5 degrees (on
the flat part): samp is 46 ps wide at VDD/2 on both; so stands more than 50 mV above sd for 22 ps
(955.5-977.5 ps) on the extracted cell against 30 ps (949.5-979.5 ps) on the schematic, with a peak
of 0.17 against 0.28 V, and sampb crosses VDD/2 5 ps later (958.5 against 953.5 ps) and bottoms at
0.06 against -0.05 V. So the steering window is a quarter shorter and starts 6 ps late; that it alone
makes the kink is a guess. In the cut of
commit 8adee3c (tt 1.49, slow 1.19) the fast crossing fell on a steep part (2.03 mV/ps), and in the
cut of 739aa65 on a flat one (1.07): the fast figure moves with the offset, not only with the gain.
Other figures at tt, extracted (schematic): cin 9.7 (5.0) fF at vco_p, worst HBT VCE 1.64 (1.69) V,
hold share 0.82 (0.83), output common mode 1.62 (1.61) V. The printed reset_residual (0.24 tt, 0.33
slow, 0.23 fast) is not comparable with the schematic's 0.05: it divides by the held value at the
phase just past the zero crossing, which is small on the extracted cell (3.8-7.5 mV); the residual
itself is 1.2-1.7 mV against 0.8 mV on the schematic at tt.

**Failures met, causes and fixes.**
- DRC M1.d (Metal1 area) at the 0.3/10 um keepers' contacts (Magic draws a pad under the minimum
  for a 0.3 um finger): the script enlarges those pads. Fixed.
- LVS: VSS shorted to out_p. Cause (seen in the layout): Mkn, stacked above Mkp and shifted 0.6 um,
  dropped its gate (VSS) onto Mkp's drain column. Fix: shift 1.2 um.
- DRC ContBar errors along Mkn's gate and two Mkn instances in the GDS. Cause (seen): the script saved
  cspd.mag in the working folder, and the next run loaded it and drew over it. Fix: no save; the script
  stops if a cspd.mag is there.
- DRC Cnt.c/Cnt.g2 at the end of a short tie strip (contact row too close to the strip's end): the
  contact row now stops 0.15 um short of each end.
- EXTBlock: a MASKHINTS_EXTBLOCK list on the top cell came out as the first rectangle only (1 of 13
  written, seen in the GDS); one mask hint in each rppd cell writes all of them.
- **Gain on the extracted cell.** The first cut (all tracks running the whole channel) gave a flat
  held output (4.1-4.3 mV at every phase: no kpd). Seen in a hand run at tt: during samp, so rose to
  1.67 V while sd stayed at 1.84 V (sampb still 0.92 V at 1.26 ns), so the outputs never took the
  tail. Extracted wiring per node: so 46, sd 45, sampb 12.5, bp/bn 43, em 106 fF, against the
  schematic's 2-5 fF estimates. Fix: each track only as long as its net's terminals are apart, the
  core's nets in the top rows: kpd 0.79 mV/ps at tt (so/sd 16, bp/bn 12, em 42 fF). Moving the sample
  inverter beside the core gave 0.75. Which wiring matters was then measured on the extracted
  netlist with the extracted capacitors of one group of nets removed (two phases 15.6 ps apart, tt,
  hand runs): kpd rose by about 60 % without sampb's, 70 % without so's and sd's, and 5-25 % without
  bp/bn's, xp/xn/em's, out_p/out_n's or samp's; doubling the sample inverter's NMOS in that netlist
  did not help (1.05 -> 1.02 in that two-phase estimate), so its strength is not the limit. Fix: the
  core ordered Qcp Qcn Qdp Qdn (so and sd one device pitch long), the steering nets in fixed top rows
  with in-phase neighbours side by side (samp|so, sd|sampb) and an empty row between so and sd, Mip
  drawn source-drain-source so that sampb is its middle strip away from the gate's drop, and sources on
  a body supply dropped onto the tie strip instead of the channel: so 11, sd 12, sampb 9, bp/bn 6.5 fF,
  kpd 1.49 mV/ps at tt (1.19 slow, 2.03 fast). A VSS shield row between so and sd instead of the
  empty row gave 1.48; a channel pitch of 1.6 um gave 1.43 (longer drops), 0.9 um 1.50 (kept 1.2).
  Then: the four steering capacitors hung right under their own rows, over the lower tracks (1.60);
  the channel 1 um closer to the row and the steering capacitors ordered Ckd Cfd Cfo Cko, so that
  so's and sd's plates are apart and Ckd is nearest the inverter (1.80 tt, 1.33 slow); the steering
  drops and tracks at the minimum width (1.83); xp and xn in fixed rows one apart (slow 1.37); the
  core's drops (xp, xn, bp, bn) at the minimum width: 1.90 tt, 1.39 slow, 1.24 fast. Separating
  out_p and out_n by one row gave 1.78 at tt against 1.80 (not kept): their coupling (9-11 fF) is
  mostly inside the equaliser Mre, whose strips alternate out_p/out_n. Moving the sampling
  capacitors left so that the steering ones sit under the sample inverter (sampb 6.6, so 8.0, sd 10.8
  fF) gave 1.40 at slow and 1.01 at fast, where the crossing fell on the start of the flat part (not
  kept).

**Open at that cut (2026-12-19).** kpd on the extracted cell was 1.90 (tt), 1.39 (slow) and 1.24 (fast) mV/ps against the
1.5 floor: the steering (so above sd during samp) is fixed by the coupling ratios of Cko/Ckd against
the so, sd and sampb nodes, which the design sized with 2-3 fF of wiring each and which carry 7.6-9.5
fF in this layout; at fast the crossing also falls on a flat part of the held-output curve (above).
A redesign of that ratio is not tried here. One hand run points the way (tt, the extracted netlist
with Cko and Ckd scaled in area, the two-phase estimate above): 1.51 as drawn, 1.86 with 1.25 x and
2.07 with 1.5 x the area; at slow the same scaling raised the held output by 16 % and 22 % at two
phases off the lock point (the slope there was not measured). Whether that holds over the corners
and what it does to the offset and the reset is a guess until the bench runs on such a design; the
schematic's Cw_* estimates for so, sd and sampb would first be raised to the extracted 8-10 fF. (That
hand run was made on the cut with 1.49 mV/ps at tt.)

# cspd: the extracted gain met (2026-12-20)

**Configuration.** cells/cspd.sch and cells/pulsegen.sch no longer carry the estimated wire loads
Cw_*; both layouts are matched against their own schematics (no netlist less Cw_*). The sampler
configuration signoff/ebsc_sampler.toml lists both layouts and both benches, so in the cspd bench
(benches/cspd.sp: VCO-like sine through 175 ohm per side, outputs loaded by the 150 fF OTA estimate and
their wire estimate) the pulse generator that drives samp and rst is extracted too, and bias and refbuf
come from their schematics (.include of build/netlists/*.sub.spice, which signoff drops where those are
cells). Runs: `signoff sim signoff/ebsc_sampler.toml cspd --corner C -j 1 --out build/signoff/X`
(extracted), 2026-12-20. Each run reads kpd as the chord between the two sweep points (7.8 ps apart)
that bracket the held output's zero crossing of positive slope.

**Baseline: what failed.** The layout of the previous section (Cko/Ckd 4.08 um), driven by the
extracted pulse generator with Cd 3.5 um: kpd 1.30 mV/ps at slow and 2.90 at fast (tt not run). At
slow the window at the detector was 104 ps (samp_width_ps), against the 62.5 ps half period, and the
held output against the edge time a near-sine of 28 mV peak. Cause of the window, seen:
docs/notes/pulsegen.md (the Cw_* loads on pn and pb, now gone, had narrowed the pulse by 16 ps).

**Attempts** (kpd in mV/ps, extracted; the sweep's held-output peak in brackets):

| attempt | slow | fast | tt |
|---|---|---|---|
| 0: as above (Cko/Ckd 4.08 um, Cd 3.5 um) | 1.30 (28 mV) | 2.90 (54 mV) | - |
| 1: Cko/Ckd 5.0 um (1.5 x area), Cd 3.5 um | 1.04 (25 mV), offset 7.6 ps | - | - |
| 2: Cko/Ckd 4.08 um, Cd 3.2 um (window 80 / 48 ps at slow / fast) | 1.50 (27 mV) | 1.47 (46 mV) | - |
| 3: Cko/Ckd 4.56 um (1.25 x area), Cd 3.2 um (kept) | 1.70 (30 mV) | 2.24 (50 mV) | 2.09 (39 mV) |

- Attempt 1 lowered the gain at slow: the held output's peak fell by 10 % and the zero crossing moved
  from 15.2 to 7.6 ps of offset. With the 104 ps window the larger coupling did not give more steered
  charge; why it gave less was not traced (no waveform saved: a guess is that the larger swing on so
  and sd during a window longer than the half period steers part of the opposite half-cycle too).
- Attempt 2 (the window only): slow rose to 1.50 (the floor, by 0.2 %), fast fell to 1.47. At fast
  the held output's slope per sweep step was 2.0, 2.4, then 1.46 mV/ps right past the crossing (at
  +10 ps of offset) and 1.17 after it: the crossing falls where the curve flattens, as in the cut of
  739aa65 (previous section). The chord there, not the peak (46 mV), set the figure.
- Attempt 3: Cko and Ckd 1.25 x in area (4.56 um, about 32 fF against 25), so that samp and sampb
  couple about the swing onto so and sd that the design set with 2-3 fF of wiring per node, now that
  the drawn nodes carry 9.7 (so), 9.5 (sd) and 7.7 fF (sampb) (Magic, capacitance only). Met at every
  corner. The layout keeps the order Ckd Cfd Cfo Cko under the steering rows; the pair, the cascodes
  and the A B B A sampling capacitors are as before; DRC no violation, LVS 47 devices and 10 ports.

Figures of attempt 3, extracted (tt / slow / fast): kpd 2.09 / 1.70 / 2.24 mV/ps, offset 11.8 / 10.3 /
11.0 ps, samp width at the detector 63.2 / 79.3 / 47.7 ps, c_eff 538 / 586 / 489 fF, i_eff / I_tail
1.25 / 1.27 / 1.08, cin at vco_p 9.7 / 10.5 / 9.0 fF, worst HBT VCE 1.67 / 1.63 / 1.71 V, output common
mode 1.62 / 1.53 / 1.70 V, hold share 0.80 / 0.71 / 0.86. The printed reset_residual (717 at tt, 0.18
slow, 0.11 fast) divides by the held value at the sweep point just past the crossing, which at tt is
the crossing itself (0.00 mV): it says nothing there.

**A bench fault found on the way.** At tt the first run of attempt 3 printed no gain ("no single zero
crossing of positive slope found: nz = 0"): the crossing fell between the sweep's last point (+4.0 ps,
-16.3 mV) and its first (+11.8 ps, 0.00 mV), and the search looked only at points k, k+1 inside the
array. The sweep closes on itself (360 degrees in 16 steps), so benches/cspd.sp now also takes the
pair (last, first); the rerun gave 2.09 mV/ps. tests/test_cspd_search.py runs the deck's own search
lines in ngspice on known sine sweeps (a crossing inside the sweep, one between the last and the first
point, doubled and sign-swapped values, no crossing); the former search fails its wrap case.

**The schematic alone (main configuration).** `signoff sim signoff/ebsampleclock.toml cspd --corner C
--samples 0 -j 1` (every block as its schematic, the same devices, 2026-12-20): kpd 0.87 mV/ps at tt
(offset 9.7 ps, held-output peak 21.8 mV) and 0.09 at slow (offset 3.2 ps, peak 2.4 mV), 1.96 at fast (offset 10.0 ps, peak 40.2 mV); rows
detector_gain and detector_offset there are quoted (stretch) and were printed. Cause, seen in the
same runs: the schematic pulse generator's pulse at the detector is 41.0 ps (tt) and 36.6 ps (slow)
wide (33.3 ps at fast) against 63.2, 79.3 and 47.7 ps extracted, since its window is sized on its extracted wiring
(docs/notes/pulsegen.md). A first run of that bench (with the eight mismatch samples of row
detector_offset_sigma) started before the search fix above and printed no gain at tt for the nominal
run and six of the samples; it was stopped, and the slow one with it.

**Open.** The fast figure rests on where the crossing falls on a held-output curve that flattens
just past it (attempt 2): an offset moved by a few ps could bring the chord back near 1.5. The offset
(about 11 ps at every corner, untrimmed) is quoted, not limited. The window's corner spread (48-80 ps)
is the pulse generator's (docs/notes/pulsegen.md).

**Sign-off run of the sampler configuration** (`PATH=$PWD/build/venv/bin:$PATH signoff run
signoff/ebsc_sampler.toml -j 2`, tree of commit 675ebb2 plus header text, 2026-12-20, 3 min 40 s):
SIGNOFF PASS. lock, drc (no violation on either cell), lvs (cspd 47 devices and 10 ports, pulsegen 56
and 6), pex (cspd 409.8 fF, pulsegen 126.4 fF of wiring), spec: sampling_window 47.9-79.8 ps (worst
slow), detector_gain_drawn 1.70-2.24 mV/ps (worst slow), detector_offset_drawn 10.3-11.8 ps (quoted);
faults: the layout fault tests/faults/cspd_tail_unit_short.patch (the tail drawn with eight units for
nine) was "caught by lvs:cspd: XMt is sg13_lv_nmos W=90 L=0.5 in the schematic and W=80 L=0.5 in the
layout". Areas: cspd 18891 um2, pulsegen 6058 um2. Rerun on commit 26316da (headers and notes only
since): SIGNOFF PASS with the same figures.

# cspd: the gain read on one side of the zero (2026-12-20)

**What failed.** benches/cspd.sp read kpd_mv_per_ps as the chord of the one 7.8 ps segment of its
16-point sweep that held the zero crossing. At tt the zero lay 0.001 ps from a sweep point, so the chord
was the segment below it (2.09 mV/ps), the segment above gave 2.41 and the three-point slope 2.25;
with the source amplitude 5.7 % higher the chord jumped to the other side (2.45 mV/ps, +17 %). At fast
the segments either side of the zero were 2.59 and 1.42 mV/ps while the row printed 2.24. The model
bench's detector deck read 2.83 mV/ps at tt (a chord 4 ps either side of a sine fit's zero) with no word
on why it differs.

**Cause.** A chord between two sweep points is not the slope at the lock point: it takes the one segment
that holds the zero, and which segment that is flips as the zero moves past a sweep point. The held
output is not a sine near its zero: its slope changes by 1.4x (tt) to 2.2x (fast) within 10 ps (below).

**Fix.** The deck sweeps in two stages inside one loop: 12 coarse points 30 degrees (10.4 ps) apart over
the whole period find the zero (linear interpolation between the two that bracket it), then 11 fine
points are placed at that coarse zero plus -10, -6, -4.5, -3, -1.5, 0, 1.5, 3, 4.5, 6 and 10 ps. From the
fine points: offset_ps is the zero between two neighbouring fine points (the lock point); kpd_mv_per_ps
is the least-squares slope over +-3 ps around it of the fine points' linear interpolation read at 13
instants 0.5 ps apart (a window of fixed span, so no point drops in or out of it as the zero moves: a
selection of raw points by distance flipped on the 0.001 ps case in the test); kpd_min_mv_per_ps is the
smallest slope between neighbouring fine points, the figure that says how far the gain holds within
+-10 ps of the lock point. The model bench reads its own fine points with the same function
(benches/model_fit.py lock_point, the same offsets). The worst HBT voltages are kept per device and the
bench names the device of each (VCE Qdp, VCB the dump pair Qdp/Qdn, forward VBC Qp at tt, slow and fast):
the 1.71 V collector-emitter voltage at fast (pending row cspd_vce) is the dump cascode Qdp's. The
timing run (hold share, reset residual, currents) is at the fine point 10 ps past the coarse zero, whose
held sample (about 23 mV at tt) the reset residual divides by; the hold share does not depend on the VCO
phase (the model bench's fine points at tt: 3.1231-3.1232 ns of hold at every phase). Its current
window is checked to end inside the run.

Tests (tests/test_cspd_search.py, the deck's own lines run in ngspice on known curves): a held output
whose slope is s below its zero and 2 s above it, in both orders, the zero on a coarse point (0.001 ps
past it and before it) and between two; kpd must lie within 12 % of the two sides' mean and equal the
reading computed from the curve, kpd_min the lower side. The former chord, kept as
tests/cases/cspd_chord_former.sp, reads the one side above the zero when it lies 0.001 ps past a sweep
point and the one below when it lies 0.001 ps before it (33 % off the mean either way): the test shows
it. The worst-device pick is tested with unequal values in both orders.

**Figures** (`signoff sim signoff/ebsampleclock.toml cspd --corner C --samples 0 -j 1 --out
build/sim-cspd-C`, the drawn pulse generator and detector extracted, bias and refbuf schematic,
2026-12-20 10:11-10:32 UTC, the sweep of commit 65e6796, whose current-window check and device labels
came after these runs and move no figure; tt and fast ran without --samples 0 and were stopped after
their nominal run):

| corner | kpd now | kpd_min | offset ps | former chord (CI run of d424704) |
|---|---|---|---|---|
| tt | 2.378 | 1.724 | 11.79 | 2.090 |
| slow | 1.704 | 1.344 | 10.40 | 1.697 |
| fast | 2.798 | 1.324 | 10.77 | 2.243 |

Local slopes between neighbouring fine points, from 10 ps below the zero to 10 ps above it (mV/ps):
tt 1.72, 1.98, 2.11, 2.24, 2.35, 2.43, 2.48, 2.48, 2.42, 2.10; slow 1.34, 1.50, 1.57, 1.64, 1.69, 1.73,
1.75, 1.76, 1.75, 1.65; fast 2.33, 2.57, 2.69, 2.80, 2.86, 2.83, 2.58, 2.07, 1.54, 1.32. At fast the gain
peaks at the lock point and falls under 1.5 mV/ps from about 5 ps after it (the flattening noted in the
previous section); at tt and slow it is least 6-10 ps before the lock point. Row detector_gain_drawn (at
least 1.5 at the lock point) holds at every corner; kpd_min has no limit in the specification.

**The amplitude check** (the same deck at tt with vamp changed, hand runs of the deck that signoff wrote,
build/exp/tt-amp*, 2026-12-20): vamp 0.285 V (-5 %): kpd 2.327, kpd_min 1.697, offset 11.67 ps;
0.300 V: 2.378, 1.724, 11.79; 0.317 V (+5.7 %): 2.432, 1.751, 11.90. The figure moves by -2.1 % and
+2.3 %, smoothly (about amplitude^0.4), where the former chord jumped by 17 %.

**Run time.** 7.3 minutes of processor time for the deck at tt (ngspice alone, /usr/bin/time on the
+5.7 % run: 435.5 s user; 24 transients of 2.8 ns and one of 6.6 ns, 2 ps maximum step), against about
4.5 minutes for the former 17 transients; the bench `signoff sim ... cspd --corner slow --samples 0`
took 7.3 minutes in all (428 s of processor time, extraction included). The sampler configuration runs
it at three corners, the main one at three corners and eight mismatch samples at tt.

**Sign-off run of the sampler configuration with this reading** (`make layout`, then `PATH=$PWD/build/venv/bin:$PATH
signoff run signoff/ebsc_sampler.toml -j 2`, tree of commit 15751ac, 2026-12-20 11:35-11:48 UTC, 12 min 37 s,
1223 s of processor time): SIGNOFF PASS. lock, drc, lvs, pex pass; spec: sampling_window 47.9-79.8 ps
(worst slow), detector_gain_drawn 1.704 / 2.378 / 2.798 mV/ps at slow / tt / fast (worst slow; at least
1.5), detector_offset_drawn 10.40-11.79 ps (quoted); the layout fault tests/faults/cspd_tail_unit_short.patch
caught by lvs:cspd.

## The lock-point sweep made cheaper: 8 coarse and 7 fine points

What: the sweep of 12 coarse and 11 fine points (above) cost about 1.6x the former one in the detector
bench, and the model bench's detector deck, which reads the same fine points, went from 5 to 14 transients
of 8.5 ns (16 minutes of processor time at tt, ratio 32, against about 5). The model bench runs at six
points in the spec stage, three more in `agreement` and six more under the loop filter's C1 fault, so the
CI as a whole would have grown by over 100 processor-minutes, outside its 30-minute aim on 8 cores.

Fix: 8 coarse points 45 degrees apart in the detector bench (the model bench keeps its 3-phase sine fit),
and 7 fine points at the coarse zero plus -10, -6, -3, 0, 3, 6 and 10 ps in both benches
(model_fit.FINE_OFFSETS, `fofs` in benches/cspd.sp): 3 ps apart over the +-3 ps of the gain's window, to
+-10 ps for kpd_min. With 8 coarse points the coarse zero can fall between the last point and the first
(the period's wrap), which the deck's pair test skipped (it took a pair only where dt rose): the wrap pair
is now taken with the upper point one period on, and the lock point is wrapped back into [-T/2, T/2) after
the reading. The tests follow the deck (its sweep is cut from it): a kink inside a 3 ps segment moves the
interpolated zero by up to 0.6 ps (0.3 with 1.5 ps) and reads up to 8 % under the two sides' mean; the
former chord reads 33 % off it, which the tests still catch.

Figures (`signoff sim signoff/ebsampleclock.toml cspd --corner C --samples 0 -j 1 --out build/sim-cspd-C`,
working tree of 2026-12-20 11:50 UTC, the drawn pulse generator and detector extracted), against the
11-point reading above: kpd 2.373 / 1.699 / 2.769 mV/ps at tt / slow / fast (2.378 / 1.704 / 2.798:
-0.2, -0.3, -1.0 %), kpd_min 1.726 / 1.314 / 1.324 (1.724 / 1.344 / 1.324), offset 11.79 / 10.40 /
10.76 ps (11.79 / 10.40 / 10.77); worst VCE 1.665 / 1.632 / 1.713 V, each at the dump cascode Qdp. The
bench took 6.6 minutes of run time at tt on a machine loaded to 11 runs on 8 cores. The model bench's
detector deck (same day, `signoff sim ... model --corner C --at ratio=R`): kpd 2.747 mV/ps at tt ratio 32
(2.752 with 11 points) and 1.885 at slow ratio 31 (1.890); bandwidth 7.07 and 3.83 MHz (7.08, 3.84).

## The lock-point sweep on 3 coarse points and runs cut to their readings (2026-12-20)

What: the detector bench was the costliest deck bench that the sign-off runs whole (no run cache): at tt it
runs the nominal and eight mismatch samples, each with 15 transients of 2.8 ns (8 coarse and 7 fine points)
and one of 6.6 ns (the hold share), 44.6 processor-minutes at tt alone (below).

Seen, on the 15-point curves of the sign-off run of 2026-12-20 (build/signoff/ebsampleclock/spec/cspd of
the afe825d run; this tree's deck reproduces its tt figures to the last digit): the coarse zero serves only to
place the fine points, and the reading moves little with that placement. A periodic cubic spline through each
run's 15 points stands in for the curve: a sine fitted to 3 coarse points 120 degrees apart misses the lock
point by -3.3 to +4.0 ps over all placements of the points (4 points 90 degrees apart: -3.1 to +3.9; the
miss comes from the curve's own shape, not the number of points), and at the runs' own first phase by -1.4
to +1.5 ps; the deck's reading on that spline, with the fine points shifted by up to 3 ps, moves the gain by
at most 0.65 % (periodic in the shift, with the 3 ps spacing) and the offset by at most 0.04 ps. The runs'
windows: the held output is read 0.8 ns after the sample (2.17 ns at tt, 2.68 at slow, 1.82 at fast), the
sample instant moves by under 0.2 ps with the VCO phase, and the hold run needs the next sample and a 4 ns
current window, to the sample + 4.5 ns; its phase is that of the last fine point.

Fix (benches/cspd.sp, its header): 3 coarse points 120 degrees apart and the rising zero of the sine through
them (the discrete Fourier sums, as benches/model_fit.py sine_zero does for the model bench's detector deck);
the 7 fine points at that zero plus -10, -6, -3, 0, 3, 6, 10 ps and the lock-point reading unchanged. Each
point after the first ends 25 ps after its read time (set by the first point's sample; a point read past its
run's end voids the reading), the last fine point runs on to the sample + 4.5 ns + 25 ps and the timing,
hold-share, residual and current figures are read from it, in place of a run of their own; the worst HBT
voltages of every point over the same window, from the start to the first point's read time + 25 ps.
benches/wire2x.py lengthens the first point (tfirst) for its doubled wiring as it lengthened every point
before. tests/test_cspd_search.py follows the deck: the coarse sine exact on a sine at four placements (the
period's wrap among them), a two-sided curve whose coarse zero lies some ps off and whose fine points still
hold the zero and the window, the run lengths in order, and the bounds of the two-sided cases written from
the chord's miss at a kink (h (sqrt(s2) - sqrt(s1))^2 / (s2 - s1)) and the sine's bend at the outermost
fine point.

Figures, `signoff sim signoff/ebsampleclock.toml cspd --corner C -j 1` (slow and fast with --samples 0),
2026-12-20, the drawn pulse generator and detector extracted; before: tt this tree's former deck
(build/sim-cspd-tt-before), slow and fast the sign-off run named above; after: build/sim-cspd-C-after.
The coarse sine missed the lock point by -0.02 / -0.06 / +1.64 ps at tt / slow / fast and by -1.45 to
+1.44 ps over the eight samples (the spline's estimate: 0.00 / +0.02 / +1.53 ps at the corners).

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| kpd_mv_per_ps | 2.37306 | 2.37269 | 1.69905 | 1.70172 | 2.76854 | 2.75347 |
| kpd_min_mv_per_ps | 1.7258 | 1.72097 | 1.31357 | 1.34487 | 1.32355 | 1.35908 |
| offset_ps | 11.7887 | 11.7898 | 10.3969 | 10.4039 | 10.7635 | 10.7731 |
| samp_width_ps | 63.1437 | 63.1161 | 79.3146 | 79.2986 | 47.6534 | 47.651 |
| vcm_hold_v | 1.61767 | 1.61841 | 1.53046 | 1.53054 | 1.70335 | 1.70522 |
| vdmax_mv | 39.026 | 35.7107 | 28.4785 | 29.6049 | 49.9301 | 48.6655 |
| vce_max_v | 1.6652 | 1.66528 | 1.63164 | 1.6234 | 1.71288 | 1.71383 |
| vcb_max_v | 0.807584 | 0.807583 | 0.830243 | 0.82961 | 0.817485 | 0.817485 |
| vbc_fwd_max_v | 0.64446 | 0.6445 | 0.588766 | 0.589706 | 0.6628 | 0.661735 |
| hold_share | 0.800841 | 0.800841 | 0.705445 | 0.705445 | 0.864719 | 0.86471 |
| ref_to_samp_ps | 1114.92 | 1114.92 | 1627.98 | 1627.98 | 772.848 | 772.851 |
| rst_gap_ps | 118.819 | 118.82 | 168.044 | 168.044 | 86.9127 | 86.9142 |
| reset_residual | 0.0716819 | 0.0719209 | 0.0841415 | 0.0809029 | 0.0865977 | 0.0802512 |
| icc_cspd_ma | 0.75834 | 0.758345 | 0.621887 | 0.621887 | 0.894884 | 0.894702 |
| idd_cspd_ua | 31.0461 | 31.0463 | 27.0601 | 27.0602 | 34.1914 | 34.1789 |
| idd_refpulse_ma | 0.294623 | 0.294623 | 0.269828 | 0.26983 | 0.322682 | 0.322685 |
| i_tail_ma | 0.448744 | 0.448744 | 0.391539 | 0.391539 | 0.509235 | 0.509237 |
| c_eff_ff | 537.568 | 537.568 | 586.043 | 586.043 | 489.269 | 489.269 |
| kq_fc_per_ps | 1.27568 | 1.27548 | 0.995717 | 0.997282 | 1.35456 | 1.34719 |
| i_eff_ma | 0.63784 | 0.637741 | 0.497858 | 0.498641 | 0.67728 | 0.673594 |
| i_eff_ratio | 1.42139 | 1.42117 | 1.27154 | 1.27354 | 1.33 | 1.32275 |
| qcm_fc | 7.04805 | 7.03622 | 9.33157 | 9.31809 | 4.74982 | 5.24398 |
| cin_ff | 9.65775 | 9.65775 | 10.4902 | 10.4902 | 9.03785 | 9.03785 |
| rin_kohm | 34.4998 | 34.4998 | 48.722 | 48.722 | 24.8551 | 24.8551 |

The eight samples at tt (before / after): offset within 0.025 ps of each other's (largest: sample 2,
12.935 / 12.911 ps), kpd within 0.32 % (sample 2, 2.596 / 2.588 mV/ps); the offset's sigma over the eight
1.914 / 1.909 ps (row detector_offset_sigma). So the rows' figures hold: kpd within 0.6 % (fast -0.54 %)
and offset within 0.01 ps at tt, slow and fast. What moves more, and why: kpd_min by up to 5.8 % in two
samples (2.4 / 2.7 % at slow / fast), since the fine points reach 10 ps either side of the coarse zero, not
of the lock point, and the coarse zero now misses it by up to 1.6 ps; reset_residual (-3.8 / -7.3 % at slow
/ fast) and qcm_fc (+10 % at fast), which are read at the coarse zero + 10 ps, a phase that moved by the
same amount (the residual divides by a held sample of about 10 ps x kpd); vdmax_mv, the largest |vh| over
the points, which samples the held output's peak more coarsely with 3 coarse points (-8.5 % at tt; the
bench's "coarse sine" line gives the fitted sine's offset and amplitude, 40.4 mV peak at tt); vce_max_v by
-8 mV at slow (the worst over fewer phases and over the window to the read time; at tt and fast within
1 mV).

Run time: `/usr/bin/time -v signoff sim signoff/ebsampleclock.toml cspd --corner tt -j 1` (the nominal and
eight samples, nine runs): 44.6 processor-minutes before (2663 s user, 12 s system, 22:49-23:38 UTC) and
25.2 after (1504 s user, 7 s system, 23:10-23:39 UTC), on the shared 8-core machine at load 3-11 (uptime)
throughout both, the two side by side; at slow 3.1 and at fast 2.8 processor-minutes for the one run
(load 7-8). Over the sign-off's 11 runs (tt and its samples, slow, fast), about 31 processor-minutes
against about 55 at this load.

The wire2x bench runs this deck on the original and the doubled wiring with its first point lengthened
(`signoff sim signoff/ebsampleclock.toml wire2x --corner slow -j 1`, build/sim-wire2x-slow, 2026-12-20):
kpd_1x_mv_per_ps 1.70172 (the detector bench's at slow), kpd_mv_per_ps 0.39408 with the wiring doubled
against 0.394518 in the sign-off run (-0.11 %; row detector_gain_wire2x_floor still missed, as pending
says), 4.8 minutes, 289 s user.

# cspd: the gain with the pulse generator's two edge paths (2026-12-21)

- Figures (`signoff run signoff/ebsc_sampler.toml`, both blocks extracted, ended 2026-12-21 22:42 UTC):
  Kpd 2.51 / 1.62 / 3.23 mV/ps at tt / slow / fast, offset 13.6 / 12.0 / 13.2 ps, the window at this cell
  70.5 / 88.9 / 55.8 ps; at VDD 1.14 V 2.25 / 1.62 / 1.95 mV/ps and at 1.26 V 2.70 / 1.63 / 3.23 mV/ps (row
  detector_gain_supply, at least 1.5, met); i_eff / I_tail 1.51 / 1.21 / 1.55. The schematics alone:
  2.74 / 1.61 / 3.55 mV/ps (`signoff sim signoff/ebsampleclock.toml cspd --corner C --schematic --samples 0`).
- What failed on the way: with a shorter window the gain fell (1.47 mV/ps at fast with 39 ps, 1.08 mV/ps at
  fast and VDD 1.14 V with 45-48 ps; docs/notes/pulsegen.md, last section). Seen on the saved nodes: the
  steering so - sd reached +0.12 V at tt with a 55 ps pulse (+0.23 V with the former 63.5 ps one) and +0.04 V
  at fast, 1.14 V, -40 C with a 45 ps one (+0.21 V at 1.26 V): sampb, the local inverse of samp that pulls sd
  down through Ckd, fell only to 0.45 V before samp ended. The detector's steering offset (sd 0.45-0.5 V
  above so between samples) then takes most of the coupled swing at low VDD.
- Open: the gain at fast, 1.14 V, -40 C falls to 1.37 mV/ps with the pulse generator's ib_pg 10 % high
  (window 46.7 ps) and rises to 2.55 with it 10 % low (signoff/pending cspd_low_vdd_steering); a stronger sampb
  driver or a smaller steering offset would take the dependence on the window's length away (not tried).
