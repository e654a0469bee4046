# wire2x: detector gain and reference spur with the drawn blocks' extracted wire capacitance doubled

**The bench.** benches/wire2x.py, a command bench of signoff/ebsampleclock.toml (bench wire2x, rows
detector_gain_wire2x and ref_spur_wire2x, stretch, quoted at slow). It reads the bench's cells from
$SIGNOFF_NETLIST, where signoff has put the two drawn blocks (pulsegen, cspd) as the netlists it extracted from
build/gds/CELL.gds with Magic (capacitance only). In those netlists the wiring is the plain capacitor elements
(Cw0, Cw1, ...); the designed devices are kit instances (X...: cap_cmim, MOS, npn13G2, rppd). The bench writes
a copy with every plain capacitor of the two cells' .subckt doubled (double_wires(); tests/test_wire2x.py
on tests/cases/wire2x_extracted.spice), reads the sampling pulse at the detector's input on both netlists,
runs the detector deck (benches/cspd.sp, its phase sweep 3.6 ns long instead of 2.8: see below) on both,
and then the closed-loop bench (benches/loop.py) on the doubled copy. Where the doubled copy's sampling
pulse does not reach VDD/2 it prints what it measured and exits non-zero.

Extracted wiring (Magic, capacitance only, this branch's layouts): pulsegen 115 capacitors, 139.9 fF;
cspd 294 capacitors, 409.1 fF. On this branch the drawn pulse generator also still carries the
schematic's six estimated wire loads Cw_* (on r1, x, xe, xdd, pn, pb) as drawn MIM capacitors
(signoff/pending, pulsegen_wireloads); they are designed devices to the bench and are not doubled.

## Runs (2026-12-20, slow corner, extracted pulsegen and cspd, other cells schematic)

1. `signoff sim signoff/ebsampleclock.toml wire2x --corner slow -j 1 --out build/signoff/x-wire2x-slow`:
   - original netlists: sampling pulse at the detector 1.15 V peak, 84.2 ps wide at VDD/2;
     kpd_1x_mv_per_ps 1.552 (offset 12.9 ps, c_eff 586 fF);
   - wiring doubled: the sampling pulse peaks at 0.243 V, under VDD/2 (0.57 V): the detector takes no
     sample. The bench exits with that message (bench run 2 min): neither wire2x.kpd_mv_per_ps nor wire2x.ref_spur_dbc is
     printed. Rerun with the final bench at 03:22 UTC: the same figures. (A first version of the bench ran the detector deck directly and failed on its measures
     `ts1`/`ts2` "out of interval", the sign that samp never crossed VDD/2; the pulse run was added so the
     bench says so.)

2. Cause, seen (hand run of the detector deck's circuit at phase 0, 1 ps step, v(samp) and the pulse
   generator's inner nets saved: build/wire2x-diag/pg_1x.txt and pg_2x.txt, from the bench run's cells.spice
   and cells_wire2x.spice; rerun at 03:24 UTC with the same figures),
   VDD/2 crossings after the reference edge at 0.2 ns, original -> doubled:
   - the delay chain is slower: x rises at 1600 -> 1878 ps, the detector's reset rst ends at 1576 -> 1867 ps;
   - the window itself survives: the NAND output pn is low for 104 ps -> 112 ps;
   - the output buffer chain loses it: pa peaks at 1.03 -> 0.92 V, pb dips only to 0.16 -> 0.46 V, and
     samp peaks at 1.15 -> 0.24 V: each of the three inverters after the NAND (8/4, 12/6, 24/12 um) swings
     less than the one before, so that chain, with its doubled wiring and the detector's input load, does
     not pass a 100 ps pulse at slow.

3. How fast it goes (hand runs with benches/wire2x.py's doubler at other factors, its pulse and detector
   runs; build/wire2x-sweep/sweep.py for the detector gain at 1.25 and 1.5x; the pulse alone at every
   factor from a like hand script whose folder the bench's rerun emptied, figures from its printout; slow):

   | wire factor | samp peak V | samp width ps (VDD/2) | kpd mV/ps |
   | --- | --- | --- | --- |
   | 1.0 | 1.150 | 84 | 1.55 |
   | 1.25 | 1.069 | 74 | 0.84 (offset 9.0 ps) |
   | 1.5 | 0.832 | 54 | none: the held output stays between 0.4 and 3.1 mV at all 16 phases, no zero crossing |
   | 1.75 | 0.525 | no crossing of VDD/2 | not run |
   | 2.0 | 0.243 | no crossing of VDD/2 | not run |

   The same with the pulse generator's six drawn Cw_* MIMs taken out of the extracted netlist (the state
   that the schematic and layout change under way aims at; a hand edit of the netlist, not a layout):
   peak 1.175 / 1.163 / 1.118 / 0.976 / 0.701 V and width 95 / 91 / 83 / 70 / 40 ps at 1 / 1.25 / 1.5 /
   1.75 / 2x. At 2x that netlist (build/wire2x-nocw, `benches/wire2x.py` run by hand at slow) gave
   kpd_1x 1.543 mV/ps and, doubled, a held output of 2.1 to 2.7 mV at every phase: no zero crossing,
   no gain. Its first 2x detector run failed on the deck's read time, 0.8 ns after the sample, falling
   past the deck's 2.8 ns end (samp comes about 0.3 ns later): the bench's detector runs are 3.6 ns
   long since.

4. The closed loop on the doubled netlist (hand run of benches/loop.py at slow, ratio 32, with
   $SIGNOFF_NETLIST the bench's cells_wire2x.spice: build/wire2x-loop/run.sh, 2026-12-20): the tank runs
   chose band 3 as extracted, and the holdover runs needed vctrl 0.661 then 0.653 V (0.579 V as
   extracted: the doubled wiring on the detector's inputs loads the tank). The timing run then stopped
   with "the sampling pulse never rises": no sampling instant, so no reference alignment and no
   closed-loop run. No spur figure exists for doubled wiring.

**For the datasheet (slow, extracted, 2026-12-20).** With the drawn blocks' wire capacitance doubled the
detector gain does not move by a percentage: it is lost, and with it the sampling loop, so the reference
spur has no figure. The gain falls by 46 % at 1.25x (1.55 -> 0.84 mV/ps), is flat at 1.5x, and the
sampling pulse no longer reaches VDD/2 from about 1.6x on. The spur as extracted (1x) is -72.2 dBc at
ratio 32 and -75.7 dBc at ratio 31 (docs/notes/loop_lock.md, last section).

**Fix (open).** The margin lies in the pulse generator's output chain (pa -> pb -> samp) and the wiring of
pa, pb and samp, which belong to the pulse generator's layout and schematic; nothing was changed in this
bench's cells. signoff/pending keeps wire2x_report.

## On the final drawn blocks (clean-clone CI run of commit 8c58125, 2026-12-20, slow, extracted)
With the pulse generator redrawn without its estimated wire loads and its Cd at 3.2 um, and the detector's
coupling capacitors 1.25x (docs/notes/pulsegen.md, cspd.md), the doubled wiring no longer loses the pulse:
the sampling pulse peaks at 0.95 V (1.15 V as extracted) and is 67 ps wide (79 ps), and the bench prints
both figures.

| figure | as extracted | wire capacitance doubled | move |
|---|---|---|---|
| detector gain (wire2x.kpd_mv_per_ps) | 1.70 mV/ps | 0.38 mV/ps | -77.5 % |
| reference spur (wire2x.ref_spur_dbc; loop bench as extracted: loop.ref_spur_dbc), as then read: not a spur, see below | -73.6 dBc | -57.9 dBc | (+15.7 dB: carrier leakage) |
| lock, frequency error at the run's end | 3.6 ppm | 37.7 ppm | the loop has not settled in 250 ns |

Both rows are stretch rows (quoted); the spur with doubled wiring still meets the spec's -42 dBc. The
figures of that run were taken with the output buffer's standby switches in (since taken out,
docs/notes/outbuf.md section 13), which the doubled-wiring detector deck does not hold.

## The -57.9 dBc was the carrier's leakage, not a spur (2026-12-20)
- What failed: the spur reading. The loop bench then read loop.ref_spur_dbc (and this bench, through it,
  wire2x.ref_spur_dbc) by a rectangular DFT over the run's last two reference cycles (8 ns) at the nominal
  carrier, ratio x 250 MHz. Over 8 ns the bins are 125 MHz apart and the +-250 MHz bins are two bins from
  the carrier: a carrier offset e leaks into them at about 20 log10(32 e) (a pure tone 3.6 / 37.7 / 1234 ppm
  off reads -78.7 / -58.4 / -27.7 dBc). The closed loop on the doubled wiring had not settled in 250 ns and
  ended 37.7 ppm off (loop_freq_error_ppm of that run): its -57.9 dBc is that offset's leakage (-58.4 dBc for a
  pure tone), and the "+15.7 dB with the wiring doubled" compares a leakage with a reading near the true spur
  (at slow as extracted the carrier was 3.6 ppm off, whose leakage, -78.7 dBc, lay under the spur).
- Fix: the loop bench reads the sidebands from the timing of the output's rising crossings over its last 32
  reference cycles, at the measured carrier, with the settling trend fitted out (benches/loop.py,
  measure.timing_sidebands_dbc; docs/notes/loop_lock.md); this bench prints the loop bench's reading under the
  loop bench's names (wire2x_name(): ref_spur_dbc where the loop bench's step is shown converged, else
  ref_spur_reading_dbc; the timing readings at 62.5, 125 and 250 MHz as loop_ref4_spur_timing_dbc,
  loop_ref2_spur_timing_dbc, loop_ref_spur_timing_dbc).
- Run with the new reading (`signoff sim signoff/ebsampleclock.toml wire2x --corner slow -j 1 --out
  build/sim-wire2x-slow`, 2026-12-20 11:26 UTC, commit 124f27e): the detector gain as before (kpd_1x 1.697 mV/ps,
  doubled 0.381 mV/ps); the closed loop on the doubled cells stopped before its closed-loop run on the preset
  bound (-51.1 ppm against 50; docs/notes/loop_lock.md, last section), so no spur was read, and signoff took none
  of the bench's figures (the bench exits non-zero). A rerun with the preset corrected on the timing run's
  frequency was started (build/sim-wire2x-slow-2, 12:07 UTC).

# wire2x: the floor met with the pulse generator's steady ramp (2026-12-21)

- Figure: `signoff sim signoff/ebsampleclock.toml wire2x --corner slow -j 1` on the pulse generator with its two
  edge paths, NOR output and steady ramp current (docs/notes/pulsegen.md, last section), 2026-12-21: detector
  gain 1.616 mV/ps as drawn and 1.294 mV/ps with the drawn blocks' extracted wire capacitance doubled (-19.9 %;
  row detector_gain_wire2x_floor, at least 1.0: met, against 0.39 mV/ps before); the window at the detector
  88.9 ps as drawn and 93.9 ps doubled (the bench's samp_width_1x_ps and samp_width_ps).
- Cause: the window is now the steady current's ramp on Cd (about 25 fF of the ramp node's 32), so doubling the
  wiring lengthens it by 6 %, where the former window hung on the wiring of its NAND chain (the schematic alone
  gave 37 ps at slow against 80 ps extracted). Not traced on waveforms with the wiring doubled.
