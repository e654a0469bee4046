# ebsampleclock: datasheet

An 8.0 GHz (ratio 32) and 7.75 GHz (ratio 31) sampling-clock PLL from a 250 MHz reference, for the 8 GS/s
interleaved ADC of an IHP SG13G2 receiver. A sub-sampling loop: a charge-sampling phase detector samples the
oscillator's differential output during a short pulse cut from each reference edge; an OTA drives an RC
loop filter; a cross-coupled npn13G2 LC oscillator with a 5-bit switched MIM bank and a MOS varactor; a
divider chain (CML /2, CML /2, TSPC /32 or /31) with a tristate PFD and a small charge pump as a frequency
helper whose dead zone hands the loop to the detector; a glitch-free gated CML output buffer into 100 ohm
differential. A SystemVerilog controller, clocked by the divided oscillator, runs the start-up, band search,
lock and loss-of-lock flags, holdover on loss of reference, and standby with fast relock.

Status: **not released**. The main configuration ends with rows open in `signoff/pending` (cold start at fast
ratio 32, relock at fast ratio 31, standby power; all on the extracted drawn blocks); the drawn blocks' own configuration ends SIGNOFF PASS. What is not done is in "Limits of the design". The closed loop, the
detector bench, the model's block measurements, agreement and wire2x simulate the drawn pulse generator and
detector as extracted from their layouts and every other block as its transistor schematic (signoff's
values name such a run "schematic"); the loop-dynamics, noise, cold-start and relock figures are from the
sampled loop model, whose parameters are measured from those block runs at the same corner. Jitter and
phase noise are estimates from .noise and simulated sensitivities (ngspice's devices are silent in
transient).

Corners of every figure (signoff/ebsampleclock.limits.toml): **tt** (tt models, VDD 1.2 V, VCC 2.5 V,
27 C), **slow** (ss, VDD 1.14 V, VCC 2.375 V, 105 C, worst-case resistors, capacitors and HBTs), **fast** (ff,
VDD 1.26 V, VCC 2.625 V, -40 C, best-case). The oscillator's rows run each corner at -40, 27 and 105 C.

## Top figures

From the clean-clone CI run of commit 9181707 (2026-12-22 00:41-01:12 UTC, `.ci/run`, 8 cores; the drawn pulse generator and detector
extracted, every other block its schematic, the closed-loop and model benches on the cells with their parallel
MOS fingers merged; the model's Kvco is the tank's local slope at the lock voltage). The worst over the
corners, as in the generated tables below.

| figure | value (worst corner) | limit | source |
|---|---|---|---|
| output frequency | 8.0 GHz (ratio 32), 7.75 GHz (ratio 31) from 250 MHz | | |
| tuning range, 32 bands | lowest band edge at most 7.573 GHz (fast, -40 C), highest at least 8.201 GHz (slow, 105 C), with the real output buffer on the tank | covers 7.70-8.05 GHz | schematic, drawn detector extracted |
| smallest overlap of adjacent bands | 37.5 MHz (slow, -40 C) | at least 1 MHz | schematic, drawn detector extracted |
| frequency error locked, closed transistor loop | 1.29 ppm (tt), 0.97 ppm (tt, ratio 31), 0.83 ppm (slow), 3.00 ppm (fast) | at most 10 ppm | schematic, drawn blocks extracted |
| start error of that run | 22.4 ps (fast) to 24.3 ps (tt) | at least 20 ps | schematic, drawn blocks extracted |
| integrated jitter 10 kHz-100 MHz | 0.164 ps rms (slow, ratio 31); 0.127 ps at tt, ratio 32 | at most 1.5 ps | model, estimate |
| closed-loop bandwidth, phase margin | 4.56 (slow, ratio 32) to 7.66 MHz (fast, ratio 32); at least 71.0 deg | 4-8 MHz, 50 deg | model |
| cold start to the lock flag | 25.4-27.4 us at five points, **64.6 us at fast, ratio 32: pending** (one restart phase of eight; its first band search ends one band off centre, docs/notes/model.md section 19), the logic itself in Icarus around the model | at most 30 us | model and RTL |
| relock after a standby of up to 1 ms | 2.54-3.03 us at five points, **43.5 us at fast, ratio 31: pending** (the helper's pulses after ALIGN, docs/notes/logic.md) | at most 4 us | model and RTL |
| reference spur | -71.7 dBc (slow; the timing of the output's crossings at one constant step of 50 per VCO cycle; its convergence in step was shown on an earlier tree, -72.2 against -72.44 dBc at 100 steps, docs/notes/loop_lock.md) | at most -42 dBc | schematic, drawn blocks extracted |
| the same with the drawn blocks' wire capacitance doubled | detector gain 1.29 mV/ps at slow (1.62 as drawn; row detector_gain_wire2x_floor, at least 1.0); the spur with the wiring doubled is not read in CI (`make wire2x-loop`) | quoted | schematic, drawn blocks extracted, wiring doubled |
| sampling window, detector gain of the drawn blocks | window 52.1-86.0 ps at the detector's input, 50.8-86.0 ps over VDD 1.14-1.26 V and -40 to 105 C (31-94 ps); gain 1.62-3.23 mV/ps at the lock point (least squares over +-3 ps), 1.62 mV/ps or more at both supply ends; offset 12.0-13.6 ps | 31-94 ps; at least 1.5 mV/ps | extracted |
| shortest output pulse while the enable toggles | 48.3 % of the period (tt, mismatch sample) | at least 45 % | schematic |
| power, locked, into 100 ohm differential | 33.5 mW (tt) | at most 45 mW | schematic, drawn blocks extracted |
| model against transistors, phase-step response | 10.6 % (tt), 6.5 % (slow), 10.5 % (fast), the plant at the transistor loop's own Kvco | at most 20 % | model and transistors |
| the logic through the stock flow | setup slack 0.154 ns, hold slack 0.112 ns over slow and fast, no route or antenna violation (the ALIGN sample bounded against div's clock-tree latency) | at least 0 | digital layout |
| the logic bench | 75 cases at slow, tt and fast on the measured parameters, 6 listed misses, no other failure | no unlisted failure | RTL |

Plots: the tuning curves (`docs/tuning_curves.png`), the phase noise by source (`docs/phase_noise.png`), the
lock transient (`docs/lock_transient.png`) and the two drawn blocks (`docs/layout_pulsegen.png`,
`docs/layout_cspd.png`), in "Plots" below.

## Pins

The IP is two views that the integrator joins: the analog top `ebsc_analog` (hand-written SPICE,
`spice/ebsc_analog.spice`, above the leaf schematics in `cells/`) and the controller `ebsc_ctrl`
(`rtl/ebsc_ctrl.sv`, synthesisable SystemVerilog). No netlist in the project joins the two: the closed-loop
bench drives the analog top's control pins from sources set to the controller's states, and the logic bench
runs the controller around the loop model.

Pins of the IP (the chip sees these):

| pin | dir | level | what | inside |
|---|---|---|---|---|
| VCC | supply | 2.5 V +-5 % | HBT blocks: vco (with the coil's centre tap), cspd, ota, both cmldiv2, outbuf, bias core | ebsc_analog VCC |
| VDD | supply | 1.2 V +-5 % | CMOS blocks: refbuf, pulsegen, tspcdiv, pfd, cp, the level shifters of the HBT blocks; the controller | ebsc_analog VDD, ebsc_ctrl |
| VSS | ground | 0 | one ground for both | |
| ref_in | in | CMOS 0..VDD | 250 MHz reference, DC-coupled into the squarer (see Integration) | ebsc_analog ref_in |
| clk_p, clk_n | out | CML | 8.0 or 7.75 GHz to the ADC, into 100 ohm differential | ebsc_analog clk_p, clk_n |
| rst_n | in | VDD | asynchronous reset, low active: resets the controller and the reference divider (/4) in refbuf | both rst_n |
| wake | in | VDD | asynchronous exit from standby (high) | ebsc_ctrl wake |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | VDD | register writes, on the rising edge of ctrl_clk | ebsc_ctrl |
| reg_rdata[7:0] | out | VDD | register read data, combinational from reg_addr | ebsc_ctrl |
| ctrl_clk | out | VDD | the controller's clock, div (62.5 MHz at lock; stops in standby) | ebsc_analog div |
| lock, lol, lor, cal_fail | out | VDD | lock; loss of lock (sticky: a frequency slip of 3 div cycles against ref4); loss of reference; band search or handover failed, or no div for 2 us (the ref4-clocked watchdog, readable with no ctrl_clk) | ebsc_ctrl |

Nets between the two views (all VDD-level CMOS):

| net | from -> to | what |
|---|---|---|
| band[4:0] -> b0..b4 | ctrl -> vco | band code, binary, b4 heaviest; a 1 switches its capacitor in: code 0 is the highest band, 31 the lowest |
| vco_en, bias_en | ctrl -> vco, bias | oscillator and bias on (low in standby; high during reset) |
| ota_en | ctrl -> ota | OTA on; low tristates its output (holdover, band search) |
| cp_en | ctrl -> cp | helper charge pump on (tracking) |
| pre_en | ctrl -> cp | holds vctrl at the pump's preset (0.554 / 0.568 / 0.582 V at slow / tt / fast: model bench, schematic; which run made these is not recorded) for the band search |
| sel31 | ctrl -> tspcdiv | 1 selects ratio 31; inverted for single clk cycles during the wake alignment |
| out_en | ctrl -> outbuf | output enable request, retimed at 8 GHz inside the buffer |
| div | tspcdiv -> ctrl clk, pfd, ctrl_clk | the VCO divided by 4 x ratio |
| ref4 | refbuf -> ctrl, pfd | reference / 4, 62.5 MHz, asynchronous to div |
| dz | pfd -> ctrl | 1 when the last ref4 cycle fell inside the helper's dead zone |

The analog top carries an estimated 20 fF of wire on each of div, ref4 and dz for the controller's inputs;
the controller's own input load and its routed wires (the flow's run: docs/notes/flow.md) are not put into any
analog bench.

## Modes

| mode | how it is entered | what runs | output | flags |
|---|---|---|---|---|
| ratio 32 | CTRL[1] = 0 (after reset) | band search, then the sampling loop at 32 x f_ref = 8.0 GHz; once locked the helper's pump is off and dz no longer counts | as CTRL[2] | lock after 32 ref4 cycles in the dead zone; lol on a slip of 3 div cycles against ref4 |
| ratio 31 | write CTRL[1] = 1 | a new band search, then 31 x f_ref = 7.75 GHz (div = f_vco / 124) | as CTRL[2] | as above |
| standby | write CTRL[0] = 1 | bias and oscillator off, every enable low, band code kept; ctrl_clk stops; register writes are ignored | off | lock low |
| wake | wake high (asynchronous) | bias and oscillator restart with the held band and vctrl; the divider's phase is stepped onto ref4 (ALIGN); then tracking, no band search | returns to the CTRL[2] request when the state leaves standby, before lock | lock when locked |
| holdover | the reference stops: the controller's ref4 presence bit (a toggle every 4 ref4 cycles) stands for 64 ctrl_clk cycles (lor 1.06 us after the stop in the logic bench); also a band-search window that never completes (512 clk), which sets cal_fail too | OTA tristated, pump off, preset off: vctrl holds on the loop filter and the oscillator free-runs | runs | lor = 1, lock = 0 |
| return of the reference | 16 ref4 presence toggles without a time-out | one count window with vctrl still held; within 2 counts of 128: tracking with the held band, else a new band search | runs | lor = 0, lock when locked |
| manual band | CTRL[4] = 1 and MBAND | no band search: the written band, then tracking | as CTRL[2] | cal_fail if no lock within 1024 clk |
| fail | the search ends more than 4 counts off 256 over its final two windows (at codes 0 and 31: more than the band's own tuning headroom, 2 and 1 counts), or two handovers in a row time out with no lock (a reference just outside the tuning range) | vctrl at the preset, OTA and pump off, until a register action (force search, ratio change, manual band) or a loss of reference | as CTRL[2] | cal_fail = 1 |

Figures of these modes (logic bench `tb/run_logic.py`, the RTL around the loop model on the model bench's
measured parameters at slow, tt and fast, `signoff sim signoff/ebsampleclock.toml logic`, 2026-12-20,
docs/notes/logic.md): a reference 2 % above the range sets lol 1.06 / 0.56 / 0.40 us after the step at slow /
tt / fast; a reference 0.5 % outside the measured tuning range sets cal_fail after the first search (20.0-25.9
us); a missing div raises cal_fail 2.11 us after the reset and it falls 0.14 us after div starts; a standby
write that changes the ratio runs a band search after the wake (lock 24.3 us after the wake at tt). The
corner figures of cold start and relock are the model's rows, the logic itself in Icarus closed around the
model with each point's measured parameters (table below, the clean-clone CI run of commit 3d3a11c: cold start
25.8-27.6 us; relock 2.47-2.89 us at five points and 44.2 us at fast, ratio 31, pending).

Holdover drift: in standby vctrl moves by the current that the blocks on it leak (negative: the leakage
charges vctrl). The model bench's leakage run (benches/model_leak.sp: vctrl held at its lock voltage, the bias
cell left out; schematic), in the clean-clone CI run of commit d424704 (2026-12-20), gave -96.8 pA at tt and
-1533 pA at fast: vctrl moves 21 mV over 1 ms of standby at fast, which the wake relock takes up (the model's
relock rows run with that leakage). The standby bench (benches/standby.py: the whole analog top in standby,
schematic, ratio 32, 2026-12-20, docs/notes/standby.md) gave -66.2 / -104.3 / -695.1 pA at tt / slow / fast,
vctrl rising 0.82 / 1.17 / 9.53 mV over 1 ms. The leakage in holdover (bias on, OTA disabled: its own output
leaks under the bench's 1 pA resolution) has not been measured on the whole vctrl node; the drift in
holdover is the logic bench's model figure above.

## Start-up and register sequence

1. Apply VCC and VDD with rst_n low. (The benches ramp both together from zero in 2 ns; other supply
   orders were not simulated.) While rst_n is low the controller holds vco_en = bias_en = 1 (an
   asynchronous set), every other enable low and out_en low, and refbuf holds ref4 low. The bias starts in
   78 to 144 ns (fast to slow: bias bench benches/bias.sp, schematic, 2026-12-19, cells/bias.sch) and the oscillator and dividers start with it, so
   ctrl_clk runs before the reset is released.
2. Release rst_n. It is synchronised into each clock domain by two flip-flops; ref4 rises at the second
   reference edge after the release.
3. BOOT (STATUS[6:4] = 0): 16 ctrl_clk cycles with vctrl held at the preset (pre_en = 1).
4. SEARCH (state 1): a binary search of the band code from 16, one 128-cycle ref4 window (2.05 us) per
   step, counting ctrl_clk cycles against the target 128 (either ratio); then the slowest code still fast
   and the next are each counted over two windows and the one nearer 256 is kept: nine windows, about
   22 us. The result is in BAND; COUNT holds the last window's count.
5. TRACK (state 2): pre_en = 0, cp_en = 1, ota_en = 1: the helper pulls the divider into its dead zone
   (+-125 to +-235 ps of ref4 against div at the three sign-off corners, tt, slow (ss, 105 C) and fast (ff, -40 C):
   pfdcp bench, schematic, 2026-12-19, cells/pfd.sch), where it stops pumping and the sampling detector holds the phase.
   With fast transistors at 105 C the dead zone is narrower than one VCO period, so the contract's detector lock
   point inside the zone is not assured there, and the handover at that crossing has not been shown.
   lock rises after 32 consecutive ref4 cycles inside the dead zone; from then on the pump is off and dz no
   longer counts (the lock point may sit near the dead zone's edge and the divider's delay drifts by 50-63 ps
   over temperature), and loss of lock is a frequency slip: div counted against ref4, 3 cycles of drift. Cold start to lock: at most 27.6 us
   (model rows, every corner and ratio, clean-clone CI run of commit 3d3a11c). No lock within 1024 ctrl_clk cycles (16 us) starts a new search.
6. Enable the output: write CTRL = 0x04 (ratio 32) or 0x06 (ratio 31). The enable is retimed at 8 GHz in
   the buffer: no output pulse shorter than 48.3 % of the period at any corner or mismatch sample (glitch
   rows, clean-clone CI run of commit d424704). A write that changes only CTRL[2] leaves the loop alone; a write that changes CTRL[1] or CTRL[4],
   or sets CTRL[3], restarts the band search (or the manual handover), so always write CTRL with the
   present ratio bit. A standby write that also changes CTRL[1] or CTRL[4] (or sets CTRL[3]) clears the
   calibration: the wake then runs the band search.
7. Standby: write CTRL with bit 0 set (keep bit 1). Wake: drive wake high (an asynchronous set, no clock
   needed; a pulse of 20 ns serves in the logic bench, and a wake held high makes a standby request pass
   straight through to a relock). WAKE (state 6) waits 8 ctrl_clk cycles, aligns the divider to ref4 (at
   most 127 cycles; at most about 55 unless the alignment goes round the whole period), then TRACK: relock within 2.47-2.89 us after the wake at
   five of the six model points, 44.2 us at fast, ratio 31, where the helper's pulses stall the handover at
   some restart phases (model rows, clean-clone CI run of commit 3d3a11c; pending).
8. Loss of lock: lol is sticky; clear it by writing STATUS with bit 1 set. Reading does not clear it. A
   phase hit that leaves the loop locked (no frequency slip) raises no lol (signoff/pending: logic_phase_hit).
9. No oscillator: if div does not run for 2 us while the oscillator is enabled, the cal_fail pin rises (a
   watchdog clocked by ref4; STATUS cannot be read without ctrl_clk), and it falls when div runs.

Registers (reg_addr; written on the rising edge of ctrl_clk while reg_we = 1, not in standby; read
combinationally):

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | rw | [0] standby request (reads 1 in standby); [1] sel31, ratio 31; [2] output enable; [3] force a band search (write 1, reads 0); [4] manual band mode |
| 1 | MBAND | rw | [4:0] manual band code; a write in manual mode applies it and hands over again |
| 2 | STATUS | r, w1c | [0] lock; [1] lol (write 1 clears); [2] lor; [3] cal_fail; [6:4] state: 0 BOOT, 1 SEARCH, 2 TRACK, 3 HOLD, 4 CHECK, 5 STBY, 6 WAKE, 7 FAIL |
| 3 | BAND | r | [4:0] band code on the oscillator |
| 4 | COUNT | r | ctrl_clk cycles counted in the last completed 128-cycle ref4 window (128 when on frequency) |
| 5-7 | | r | 0 |

After reset: CTRL = 0 (ratio 32, output off), MBAND = 16, band code 16.

## Power by block

Measured by the power bench, `benches/power.py` (a design bench of signoff/ebsampleclock.toml): the
closed-loop bench's run (band and preset from its tank runs, holdover correction, timing run, then the
closed loop with the OTA and the helper on, output into 100 ohm differential and 150 fF per side) with a
0 V source in each block's supply pins of a copy of `spice/ebsc_analog.spice`; each current is the mean
over the run's last 16 reference cycles. Run: `signoff sim signoff/ebsampleclock.toml power --corner tt -j 1
--out build/signoff/power`, commit 97720ae, 2026-12-20, schematic, tt (VCC 2.5 V, VDD 1.2 V, 27 C), ratio 32,
band 11, 100 ns run (the window 36-100 ns, while the loop still pulls in its 25 ps start phase: 312 ppm over
the window, dz high 79 % of it). The blocks' sum equals the rails' power, and it equals the locked
closed-loop bench's loop.power_mw (32.92 mW in the CI run at 079a89e) within 0.2 %.

| block | VCC (mA) | VDD (mA) | power (mW) | budget (docs/design.md) |
|---|---|---|---|---|
| vco core, through the coil's centre tap | 3.282 | | 8.21 | 3.0 mA, 7.5 mW (vco) |
| vco cell's own pins (VCC: the vbb divider, the beta helper Qf; VDD: the bank's switch drivers and the varactor gate dividers) | 0.218 | 0.050 | 0.61 | |
| cmldiv2, 8 -> 4 GHz | 1.429 | | 3.57 | 2.2 mA, 5.5 mW |
| cmldiv2, 4 -> 2 GHz | 1.423 | | 3.56 | 2.2 mA, 5.5 mW |
| outbuf (retiming, gate, output stage into 100 ohm) | 5.037 | 0 | 12.59 | 6.0 mA, 15.0 mW |
| cspd | 0.718 | 0.032 | 1.83 | 1.0 mA, 2.5 mW |
| ota | 0.119 | 0 | 0.30 | 0.3 mA, 0.8 mW |
| bias (core and its nine 50 uA outputs) | 0.349 | 0.158 | 1.06 | 0.6 mA, 1.4 mW |
| tspcdiv | | 0.564 | 0.68 | 1.0 mA, 1.2 mW |
| refbuf | | 0.035 | 0.04 | 1.0 mA, 1.2 mW (refbuf, pulsegen, pfd, cp) |
| pulsegen | | 0.180 | 0.22 | (the former cell; see below) |
| pfd | | 0.014 | 0.02 | |
| cp | | 0.243 | 0.29 | |
| **total** | **12.575** | **1.276** | **32.97** | 40.6 mW (limit 45 mW) |

That run predates the pulse generator's steady ramp current: the cell as it is draws 0.62 / 0.63 / 0.60 mA
from VDD at tt / slow / fast (idd_pg_ua of the pulsegen bench, extracted, signoff/ebsc_sampler.toml,
2026-12-21), about 0.5 mW more at tt than the line above; the power bench was not rerun, and the locked total
of the tree as it is, loop.power_mw, is in the top figures.
The bias cell's currents include the 50 uA reference currents that it sources into each consumer's pin
(six from VCC, three from VDD); a consumer's own figure leaves them out. The controller is not in the
figure (no power analysis of the flow's routed netlist was run). In standby the output buffer draws 3.6 mA
from VCC (hand op run of the outbuf bench with ib = 0, tt, 2026-12-20, docs/notes/outbuf.md section 12). The
standby bench (the whole analog top in standby, schematic, ratio 32, 2026-12-20, docs/notes/standby.md) drew
1209 / 1112 / 1483 uW from both supplies at tt / slow / fast on the tree that still had the buffer's standby
switches, since taken out; with the buffer as it is, about 10 mW at tt (an estimate from those figures and
the buffer's 3.6 mA, not a run). See "Limits of the design".

Supply current ripple over the same window and run, at the run's step (2.5 ps): VCC 4.13 mA peak to peak,
VDD 3.74 mA; the largest excursion of the charge drawn beyond the mean current (vcc_qdev_pc, vdd_qdev_pc)
is 0.95 pC on VCC and 0.73 pC on VDD. A decoupling capacitor C on a rail whose source delivers only the mean
current ripples by about q / C: 95 pF on VCC and 73 pF on VDD would hold each rail within 10 mV. That is an
estimate from ideal rails (no series resistance or inductance, the capacitor not in the run), in a window
where the helper still fires while the loop pulls in; it is not a simulation of decoupled supplies.

## Integration

**Supplies.** VCC 2.5 V and VDD 1.2 V, each within 5 %, one VSS. Every bench drives both from ideal
sources: no supply impedance, bond wire, package or decoupling was simulated, and the supply rejection of
no block has been measured. The integrator provides the decoupling. The currents and the charge to size it
for are in "Power by block" (about 95 pF on VCC and 73 pF on VDD for 10 mV of ripple, an estimate); the
largest mean currents are the outbuf's (5.0 mA) and the oscillator core's (3.3 mA) on VCC, and the tspcdiv's
(0.56 mA) on VDD.

**Reference input.** ref_in is a CMOS input, DC-coupled into an inverter that squares it (refbuf); it
switches at about VDD/2 (0.62 V at tt: model bench, schematic; which run is not recorded). Drive it 0..VDD. The benches drive a 250 MHz square
wave 0..VDD through 50 ohm with 100 ps edges (0-100 %, benches/refbuf.sp, cspd.sp) or 125 ps (benches/loop.sp);
benches/refbuf.sp also squares a 0..VDD sine. A sine of smaller amplitude or another common mode is not
supported (an AC-coupled input was tried and dropped: docs/notes/refbuf.md). The reference's own phase noise
is not in the jitter estimate: the model's reference share is the refbuf's device noise only. Within the
loop's 4-8 MHz bandwidth a reference's phase noise reaches the output multiplied by the ratio, +30.1 dB
(ratio 32) or +29.8 dB (ratio 31).

**Output.** clk_p, clk_n are the CML outputs of the gated buffer (outbuf), to be terminated in 100 ohm
differential at the converter. The benches load them with 100 ohm between clk_p and clk_n and an estimated
150 fF per side of pad and package (benches/outbuf.sp, benches/loop.sp). Differential swing into that load,
peak to peak: 148 / 169 / 193 mV at slow / tt / fast (outbuf bench, `signoff sim` at each corner, schematic, 2026-12-19,
cells/outbuf.sch; 8.0 GHz input of 0.5 V differential
peak). Disabled, the output rests at -84 mV differential at tt. The buffer draws about 5 mA from VCC
whether enabled or not (5.05 mA enabled at tt, about 0.1 mA less disabled: the same runs) and 3.6 mA in standby
(hand op run of the outbuf bench with ib = 0, tt, 2026-12-20, docs/notes/outbuf.md section 12).

**The controller's clock.** ctrl_clk is div: the oscillator divided by 128 at ratio 32 and by 124 at ratio
31, so 62.5 MHz at lock in either mode. During the band search it runs at the trial band's frequency / (4 x ratio)
(about 54 to 72 MHz: the tuning rows' 6.86-8.94 GHz in the clean-clone CI run of commit d424704, divided by 128 or 124), in the wake alignment single periods are 4 oscillator
cycles shorter or longer, and in standby it stops. It is the clock of the register interface. The
controller's timing at that clock is analysed by the stock OpenROAD flow (flow/, bench flow) at slow and fast
with a 5 % derate: worst setup slack 0.154 ns (slow: the ALIGN sample of ref4, bounded to +-0.35 ns against
div's clock-tree latency), worst hold slack 0.112 ns (fast; flow bench, clean-clone CI run of commit 3d3a11c,
docs/notes/logic.md and docs/notes/flow.md), with a quarter of the
16 ns period (4 ns) budgeted for the register inputs and the outputs (flow/ebsc_ctrl.sdc; docs/notes/flow.md).

**Register interface.** Synchronous to ctrl_clk: the host presents reg_addr, reg_wdata and reg_we for a
rising edge of ctrl_clk; reg_rdata follows reg_addr combinationally. In standby ctrl_clk stops and writes are
ignored: the only way out of standby is wake (or rst_n).

**The routed logic.** ebsc_ctrl after the stock OpenROAD flow (`make flow`, run 2026-12-20 on the tree of
commit d94a77c with flow/ added; the flow's own reports, routed layout): 1,479 standard cells (179
flip-flops), 21,856 um2 of cells, 38 % of a 57,611 um2 core, on a die 277.6 um square (77,084 um2); no route,
antenna, slew, capacitance or fanout violation. The flow's own `make lvs` fails as installed and is left out.

## Plots

VCO tuning curves of all 32 bands at tt, slow and fast (27 C), schematic with the drawn detector extracted,
from the oscillator bench's runs in the clean-clone CI run of commit 9181707 (`docs/plot_tuning.py`):

![tuning curves](tuning_curves.png)

Phase noise at the output by source, tt, ratio 32: an estimate from simulated sensitivities and device
noise (the model's jitter estimate, replayed from the model bench's runs of the clean-clone CI run of commit
9181707, the drawn blocks extracted, by `docs/plot_phase_noise.py`; the totals of all six corners and ratios
are written beneath it):

![phase noise](phase_noise.png)

The lock transient of the whole transistor loop at tt, ratio 32 (schematic, pulsegen and cspd extracted, from
the loop bench's run in the clean-clone CI run of commit 9181707, 2026-12-22; `docs/plot_lock.py`):

![lock transient](lock_transient.png)

The drawn pulse generator and charge-sampling detector (Magic scripts `layout/*.tcl`; `docs/plot_layout.py`):

![pulse generator layout](layout_pulsegen.png) ![detector layout](layout_cspd.png)

## Limits of the design

What `signoff/pending` lists, in plain words (each with its note in docs/notes/):

- **Cold start at fast, ratio 32: 64.6 us** for one restart phase of eight (limit 30 us; 25.4-27.4 us at the
  other five points; the clean-clone CI run of commit 9181707): its first band search ends in a band whose lock
  voltage lies 52 mV above the control range's bottom, where the helper's clipped pulses do not hand over; the
  second search locks (traced on the former pulse generator's run, docs/notes/model.md section 19).
- **Relock at fast, ratio 31: 43.5 us** (limit 4 us; the logic itself around the model, 8 seeds; 2.54-3.03 us at
  the other points; the same run): after ALIGN each helper pulse swings vctrl rail to rail, and no run of 32 dz
  samples comes at some restart phases (traced on the former pulse generator's run, docs/notes/logic.md).
- **Detector at VDD 1.14 V**: the drawn detector steers its tail fully there only with the sampling window's
  length. With fast transistors at -40 C (window 50.8 ps) its gain is 1.95 mV/ps, and 1.37 mV/ps (under the
  1.5 of the own row detector_gain_supply) with the pulse generator's bias current 10 % above its operating
  point; the window itself stays inside 31-94 ps with that current 10 % off either way (hand runs of the
  pulsegen and cspd benches' circuits, extracted, 2026-12-21; docs/notes/pulsegen.md; cspd_low_vdd_steering).
- **Doubled wire capacitance**: the spur with the drawn blocks' wiring doubled is not read in the sign-off (its
  closed loop runs in `make wire2x-loop`); the -57.9 dBc once quoted for it was the former reading's leakage of
  a 37.7 ppm carrier offset, not a spur (docs/notes/wire2x.md).
- **The loop deck's own operating point** fails at slow and at tt, ratio 31: those runs start from a
  power-up state forced as their initial solution.
- **Standby power**: the output buffer draws 3.6 mA from VCC in standby (its input, follower and output
  stages run on resistors; hand op run, tt, 2026-12-20); a version with switches under its resistor tails was
  taken out (docs/notes/outbuf.md sections 12 and 13). The standby bench (docs/notes/standby.md, schematic,
  ratio 32, 2026-12-20) drew 1209 / 1112 / 1483 uW at tt / slow / fast from both supplies, on the tree that
  still had those switches; with the buffer as it is, about 10 mW at tt (those figures plus the buffer's 3.6
  mA: an estimate, not a run). Row standby_power (at most 200 uW) stands in signoff/pending.
- **Reference spur**: read by the timing of the output's crossings at 250 MHz (carrier measured, trend
  removed), at one constant step of 50 per VCO cycle: -72.2 dBc at slow, with the vctrl ripple times the
  run's Kvco giving -72.7 dBc beside it (docs/notes/loop_lock.md). The former rectangular reading leaked any
  carrier offset into the sideband's bin. A run at half the step, to show the figure converged, outran the
  sign-off's bench time-out, so the row stands in signoff/pending and the bench prints its reading under
  another name.
- **Oscillator gain**: Kvco ripples 1.7x (tt, slow) to 2.4x (fast) over 0.3-0.8 V of vctrl and falls to
  29-136 MHz/V above 0.8 V. The model reads Kvco as the tank's local slope at the lock voltage (175.5 MHz/V at
  tt, ratio 32, against the chord's 202.0), so the loop's gain follows where on the ripple the band search
  leaves the lock voltage (docs/notes/model.md section 19).
- **Detector**: its gain at slow is 0.64x of tt and at fast 1.28x (1.62 / 2.51 / 3.23 mV/ps at slow / tt / fast,
  drawn blocks extracted, signoff/ebsc_sampler.toml, 2026-12-21, docs/notes/cspd.md), outside the +-20 % aimed
  at; a dump cascode of it sees a collector-emitter voltage of 1.65-1.74 V, above BVCEO (1.4-1.6 V), at every
  corner (the same run's cspd bench, docs/notes/cspd.md).
- **OTA**: its output resistance is 10 Mohm or more only above 0.31-0.42 V of vctrl (benches/ota.sp,
  schematic, 2026-12-19, docs/notes/ota.md).
- **Helper**: its dead zone is 125 ps at fast and 235 ps on the negative side at slow, 5 ps outside the
  130-230 ps aimed at (pfdcp bench, schematic, 2026-12-19, cells/pfd.sch). These are the figures of the three
  sign-off corners (tt; slow: ss, 105 C; fast: ff, -40 C). With fast transistors at 105 C (at VDD 1.26 V and
  1.14 V alike) the dead zone is narrower than one VCO period, so the contract's detector lock point inside the
  zone is not assured there, and the handover at that crossing has not been shown.
- **DC operating points**: ngspice finds no operating point for the whole loop deck at slow in any stage (the
  loop bench starts it from a power-up state forced as its initial solution), and a plain operating point of
  the pfd alone with both inputs high at fast lands on its flip-flops' metastable point. Both concern the DC
  solution that the simulator finds, not a failure seen in a transient run.
- Not in any bench: supply impedance and decoupling, supply rejection, ESD and pads, the package beyond
  150 fF per output, the routed controller.

## Figures

Every row of both configurations, generated from the sign-off's `spec/values.csv` by
`docs/make_datasheet.py` (`make datasheet` after `make signoff` writes the tables and the two plots anew),
each row's status as the sign-off gave it in the same run's `report.json`.
The tables below are those of the sign-off run of signoff/ebsampleclock.toml on the clean clone of commit
3d3a11c after its CI run, with the bench fix of commit afe825d, its command benches' simulations taken from that
CI run's cache (docs/notes/ci_time.md), and of the sampler configuration in that CI run. Source: schematic or extracted (values.csv's netlist column), model, RTL.

<!-- results:begin -->
Generated by docs/make_datasheet.py from the sign-off's values of both configurations. Run: signoff run ebsampleclock, verdict SIGNOFF OPEN; signoff run ebsc_sampler, verdict SIGNOFF PASS (the clean-clone CI run (.ci/run, 8 cores)); commit 9181707, 2026-12-22 01:10 UTC; values from build/signoff/ebsampleclock/spec/values.csv and build/signoff/ebsc_sampler/spec/values.csv; each row's status from the report.json of the same run. Margin: distance inside the limit, in the row's unit (negative: outside). Source: schematic or extracted (values.csv's netlist column: the netlist simulated), model (the sampled loop model, its parameters from block runs at the same corner on the main configuration's cells: the drawn pulse generator and detector extracted, every other block its schematic), RTL.

### Each row at its worst corner

**ebsampleclock** (signoff/ebsampleclock.toml):

| row | what | limit | worst value (least margin) | where | unit | status | source |
|---|---|---|---|---|---|---|---|
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | max 7.7 | 7.573 | fast temp=-40 | GHz | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | min 8.05 | 8.201 | slow temp=105 | GHz | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | min 1 | 37.54 | slow temp=-40 | MHz | met | schematic |
| lock_typical | Closed loop, transistors: output frequency error over the last 16 reference cycles | max 10 | 1.288 | tt | ppm | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | max 10 | 3 | fast | ppm | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | min 20 | 22.44 | fast | ps | met | schematic |
| lock_ratio31 | Closed loop, transistors, sampling ratio 31 (7.75 GHz): frequency error | max 10 | 0.9662 | tt ratio=31 | ppm | met | schematic |
| power | Power from both supplies, locked, output driving 100 ohm differential | max 45 | 33.51 | tt | mW | met | schematic |
| ref_spur | Reference spur at 250 MHz offset, closed loop, transistors | max -42 | -71.68 | slow | dBc | met | schematic |
| ref_spur_stretch | Reference spur, stretch target | max -45 | -71.68 | slow | dBc | stretch | schematic |
| glitch | Shortest output pulse while the enable toggles, as a share of the period | min 45 | 49.17 | slow | % | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | min 45 | 48.3 | tt sample 1 | % | met | schematic |
| detector_gain | Detector gain at the lock point (quoted) | quoted | 1.616 to 3.226 | slow to fast | mV/ps | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | quoted | 12.02 to 13.65 | slow to tt | ps | stretch | schematic |
| detector_offset_sigma | Detector offset, one sigma of mismatch, untrimmed (quoted) | quoted | 0.8941 | tt, sigma of 8 samples | ps | stretch | schematic |
| ref_spur_wire2x | Reference spur with the drawn blocks' extracted wire capacitance doubled | quoted | not measured | - | dBc | stretch | not run |
| detector_gain_wire2x | Detector gain with the drawn blocks' extracted wire capacitance doubled | quoted | 1.294 | slow | mV/ps | stretch | schematic |
| detector_gain_wire2x_floor | Detector gain with the drawn blocks' extracted wire capacitance doubled: the gain must not hang on the wiring | min 1 | 1.294 | slow | mV/ps | met | schematic |
| ref4_spur | Sideband at 62.5 MHz offset (reference / 4), closed loop, transistors | max -60 | not measured | - | dBc | stretch | not run |
| standby_power | Power from both supplies in standby, the reference running, band code held | max 200 | not measured | - | uW | pending | not run |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | max 1.5 | 0.1635 | slow ratio=31 | ps | met | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | max 1.1 | 0.1635 | slow ratio=31 | ps | stretch | model |
| bandwidth | Closed-loop bandwidth | 4 to 8 | 7.655 | fast ratio=32 | MHz | met | model |
| phase_margin | Phase margin | min 50 | 71.04 | fast ratio=32 | deg | met | model |
| cold_start | Cold start to the lock flag, band search included | max 30 | 64.55 | fast ratio=32 | us | pending | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | max 4 | 43.55 | fast ratio=31 | us | pending | model |
| agreement | Model against the whole transistor loop: error of the phase-step response | max 20 | 10.63 | tt | % | met | model and schematic, pulsegen and cspd extracted |
| logic_bench | Logic bench around the model: failed cases not on its listed misses | max 0 | 0 | tt |  | met | RTL with model |
| logic_cases | Logic bench: cases run | min 10 | 75 | tt |  | met | RTL with model |
| logic_listed_misses | Logic bench: listed misses (quoted) | quoted | 6 | tt |  | stretch | RTL with model |
| reset_unknown | Reset test in Icarus: output bits unknown after reset | max 0 | 0 | tt |  | met | RTL |
| reset_checked | Reset test in Icarus: output bits checked | min 16 | 24 | tt |  | met | RTL |
| flow_route | Stock OpenROAD flow: violations left after detailed routing | max 0 | 0 | tt |  | met | digital layout |
| flow_antenna | Stock OpenROAD flow: antenna violations | max 0 | 0 | tt |  | met | digital layout |
| flow_setup | Stock OpenROAD flow: worst setup slack over the slow and fast corners | min 0 | 0.1536 | tt | ns | met | digital layout |
| flow_hold | Stock OpenROAD flow: worst hold slack over the slow and fast corners | min 0 | 0.1116 | tt | ns | met | digital layout |
| flow_derate | Stock OpenROAD flow: on-chip variation derate applied, early and late | min 5 | 5 | tt | % | met | digital layout |

**ebsc_sampler** (signoff/ebsc_sampler.toml):

| row | what | limit | worst value (least margin) | where | unit | status | source |
|---|---|---|---|---|---|---|---|
| detector_gain_supply | Detector gain at the lock point at VDD 1.14 and 1.26 V, extracted layout | min 1.5 | 1.616 | slow vdd=1.14 | mV/ps | met | extracted |
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | 31 to 94 | 86.05 | slow | ps | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | 31 to 94 | 86.05 | slow temp=105 vdd=1.14 | ps | met | extracted |
| detector_gain_drawn | Detector gain at the lock point, extracted layout | min 1.5 | 1.616 | slow | mV/ps | met | extracted |
| detector_offset_drawn | Detector systematic offset, untrimmed, extracted layout (quoted) | quoted | 12.02 to 13.65 | slow to tt | ps | stretch | extracted |

### Every value: each corner, temperature, ratio and sample

**ebsampleclock** (signoff/ebsampleclock.toml): 79 met, 13 pending, 18 stretch.

| row | what | corner/conditions | limit | value | unit | margin | status | source |
|---|---|---|---|---|---|---|---|---|
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | tt temp=-40 | max 7.7 | 7.20217 | GHz | 0.498 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | tt temp=27 | max 7.7 | 7.19699 | GHz | 0.503 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | tt temp=105 | max 7.7 | 7.18993 | GHz | 0.51 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | slow temp=-40 | max 7.7 | 6.88806 | GHz | 0.812 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | slow temp=27 | max 7.7 | 6.87979 | GHz | 0.82 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | slow temp=105 | max 7.7 | 6.8702 | GHz | 0.83 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | fast temp=-40 | max 7.7 | 7.5735 | GHz | 0.127 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | fast temp=27 | max 7.7 | 7.5694 | GHz | 0.131 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | fast temp=105 | max 7.7 | 7.56352 | GHz | 0.136 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | tt temp=-40 | min 8.05 | 8.56979 | GHz | 0.52 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | tt temp=27 | min 8.05 | 8.56293 | GHz | 0.513 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | tt temp=105 | min 8.05 | 8.55093 | GHz | 0.501 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | slow temp=-40 | min 8.05 | 8.21906 | GHz | 0.169 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | slow temp=27 | min 8.05 | 8.21182 | GHz | 0.162 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | slow temp=105 | min 8.05 | 8.20132 | GHz | 0.151 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | fast temp=-40 | min 8.05 | 8.9679 | GHz | 0.918 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | fast temp=27 | min 8.05 | 8.95856 | GHz | 0.909 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | fast temp=105 | min 8.05 | 8.94252 | GHz | 0.893 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | tt temp=-40 | min 1 | 57.8925 | MHz | 56.9 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | tt temp=27 | min 1 | 59.0807 | MHz | 58.1 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | tt temp=105 | min 1 | 59.0843 | MHz | 58.1 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | slow temp=-40 | min 1 | 37.5433 | MHz | 36.5 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | slow temp=27 | min 1 | 41.2522 | MHz | 40.3 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | slow temp=105 | min 1 | 45.6409 | MHz | 44.6 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | fast temp=-40 | min 1 | 71.3483 | MHz | 70.3 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | fast temp=27 | min 1 | 68.1792 | MHz | 67.2 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | fast temp=105 | min 1 | 63.3023 | MHz | 62.3 | met | schematic |
| lock_typical | Closed loop, transistors: output frequency error over the last 16 reference cycles | tt | max 10 | 1.28827 | ppm | 8.71 | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | tt | max 10 | 1.28827 | ppm | 8.71 | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | slow | max 10 | 0.829154 | ppm | 9.17 | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | fast | max 10 | 3.00002 | ppm | 7 | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | tt | min 20 | 24.3228 | ps | 4.32 | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | slow | min 20 | 23.6689 | ps | 3.67 | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | fast | min 20 | 22.4446 | ps | 2.44 | met | schematic |
| lock_ratio31 | Closed loop, transistors, sampling ratio 31 (7.75 GHz): frequency error | tt ratio=31 | max 10 | 0.966178 | ppm | 9.03 | met | schematic |
| power | Power from both supplies, locked, output driving 100 ohm differential | tt | max 45 | 33.5139 | mW | 11.5 | met | schematic |
| ref_spur | Reference spur at 250 MHz offset, closed loop, transistors | slow | max -42 | -71.6818 | dBc | 29.7 | met | schematic |
| ref_spur_stretch | Reference spur, stretch target | slow | max -45 | -71.6818 | dBc | 26.7 | stretch | schematic |
| glitch | Shortest output pulse while the enable toggles, as a share of the period | tt | min 45 | 49.5965 | % | 4.6 | met | schematic |
| glitch | Shortest output pulse while the enable toggles, as a share of the period | slow | min 45 | 49.1702 | % | 4.17 | met | schematic |
| glitch | Shortest output pulse while the enable toggles, as a share of the period | fast | min 45 | 49.6695 | % | 4.67 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 1 | min 45 | 48.2973 | % | 3.3 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 2 | min 45 | 49.0539 | % | 4.05 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 3 | min 45 | 48.3055 | % | 3.31 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 4 | min 45 | 49.7331 | % | 4.73 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 5 | min 45 | 48.9399 | % | 3.94 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 6 | min 45 | 48.3037 | % | 3.3 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 7 | min 45 | 49.367 | % | 4.37 | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | tt sample 8 | min 45 | 49.6473 | % | 4.65 | met | schematic |
| detector_gain | Detector gain at the lock point (quoted) | tt | quoted | 2.51277 | mV/ps |  | stretch | schematic |
| detector_gain | Detector gain at the lock point (quoted) | slow | quoted | 1.61618 | mV/ps |  | stretch | schematic |
| detector_gain | Detector gain at the lock point (quoted) | fast | quoted | 3.22642 | mV/ps |  | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | tt | quoted | 13.6496 | ps |  | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | slow | quoted | 12.021 | ps |  | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | fast | quoted | 13.1952 | ps |  | stretch | schematic |
| detector_offset_sigma | Detector offset, one sigma of mismatch, untrimmed (quoted) | tt, sigma of 8 samples | quoted | 0.894074 | ps |  | stretch | schematic |
| detector_gain_wire2x | Detector gain with the drawn blocks' extracted wire capacitance doubled | slow | quoted | 1.29428 | mV/ps |  | stretch | schematic |
| detector_gain_wire2x_floor | Detector gain with the drawn blocks' extracted wire capacitance doubled: the gain must not hang on the wiring | slow | min 1 | 1.29428 | mV/ps | 0.294 | met | schematic |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | tt ratio=31 | max 1.5 | 0.128681 | ps | 1.37 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | tt ratio=32 | max 1.5 | 0.127254 | ps | 1.37 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | slow ratio=31 | max 1.5 | 0.163549 | ps | 1.34 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | slow ratio=32 | max 1.5 | 0.15656 | ps | 1.34 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | fast ratio=31 | max 1.5 | 0.119149 | ps | 1.38 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | fast ratio=32 | max 1.5 | 0.112705 | ps | 1.39 | met | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | tt ratio=31 | max 1.1 | 0.128681 | ps | 0.971 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | tt ratio=32 | max 1.1 | 0.127254 | ps | 0.973 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | slow ratio=31 | max 1.1 | 0.163549 | ps | 0.936 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | slow ratio=32 | max 1.1 | 0.15656 | ps | 0.943 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | fast ratio=31 | max 1.1 | 0.119149 | ps | 0.981 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | fast ratio=32 | max 1.1 | 0.112705 | ps | 0.987 | stretch | model |
| bandwidth | Closed-loop bandwidth | tt ratio=31 | 4 to 8 | 7.12128 | MHz | 0.879 | met | model |
| bandwidth | Closed-loop bandwidth | tt ratio=32 | 4 to 8 | 6.01537 | MHz | 1.98 | met | model |
| bandwidth | Closed-loop bandwidth | slow ratio=31 | 4 to 8 | 4.55725 | MHz | 0.557 | met | model |
| bandwidth | Closed-loop bandwidth | slow ratio=32 | 4 to 8 | 4.55654 | MHz | 0.557 | met | model |
| bandwidth | Closed-loop bandwidth | fast ratio=31 | 4 to 8 | 7.04706 | MHz | 0.953 | met | model |
| bandwidth | Closed-loop bandwidth | fast ratio=32 | 4 to 8 | 7.65534 | MHz | 0.345 | met | model |
| phase_margin | Phase margin | tt ratio=31 | min 50 | 71.3934 | deg | 21.4 | met | model |
| phase_margin | Phase margin | tt ratio=32 | min 50 | 72.5946 | deg | 22.6 | met | model |
| phase_margin | Phase margin | slow ratio=31 | min 50 | 74.2119 | deg | 24.2 | met | model |
| phase_margin | Phase margin | slow ratio=32 | min 50 | 74.2127 | deg | 24.2 | met | model |
| phase_margin | Phase margin | fast ratio=31 | min 50 | 71.6042 | deg | 21.6 | met | model |
| phase_margin | Phase margin | fast ratio=32 | min 50 | 71.0384 | deg | 21 | met | model |
| cold_start | Cold start to the lock flag, band search included | tt ratio=31 | max 30 | 27.141 | us | 2.86 | pending | model |
| cold_start | Cold start to the lock flag, band search included | tt ratio=32 | max 30 | 27.402 | us | 2.6 | pending | model |
| cold_start | Cold start to the lock flag, band search included | slow ratio=31 | max 30 | 25.3901 | us | 4.61 | pending | model |
| cold_start | Cold start to the lock flag, band search included | slow ratio=32 | max 30 | 26.938 | us | 3.06 | pending | model |
| cold_start | Cold start to the lock flag, band search included | fast ratio=31 | max 30 | 26.4476 | us | 3.55 | pending | model |
| cold_start | Cold start to the lock flag, band search included | fast ratio=32 | max 30 | 64.554 | us | -34.6 | pending | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | tt ratio=31 | max 4 | 2.602 | us | 1.4 | pending | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | tt ratio=32 | max 4 | 3.034 | us | 0.966 | pending | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | slow ratio=31 | max 4 | 2.858 | us | 1.14 | pending | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | slow ratio=32 | max 4 | 2.538 | us | 1.46 | pending | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | fast ratio=31 | max 4 | 43.546 | us | -39.5 | pending | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | fast ratio=32 | max 4 | 2.778 | us | 1.22 | pending | model |
| agreement | Model against the whole transistor loop: error of the phase-step response | tt | max 20 | 10.633 | % | 9.37 | met | model and schematic, pulsegen and cspd extracted |
| agreement | Model against the whole transistor loop: error of the phase-step response | slow | max 20 | 6.48469 | % | 13.5 | met | model and schematic, pulsegen and cspd extracted |
| agreement | Model against the whole transistor loop: error of the phase-step response | fast | max 20 | 10.4875 | % | 9.51 | met | model and schematic, pulsegen and cspd extracted |
| logic_bench | Logic bench around the model: failed cases not on its listed misses | tt | max 0 | 0 |  | 0 | met | RTL with model |
| logic_cases | Logic bench: cases run | tt | min 10 | 75 |  | 65 | met | RTL with model |
| logic_listed_misses | Logic bench: listed misses (quoted) | tt | quoted | 6 |  |  | stretch | RTL with model |
| reset_unknown | Reset test in Icarus: output bits unknown after reset | tt | max 0 | 0 |  | 0 | met | RTL |
| reset_checked | Reset test in Icarus: output bits checked | tt | min 16 | 24 |  | 8 | met | RTL |
| flow_route | Stock OpenROAD flow: violations left after detailed routing | tt | max 0 | 0 |  | 0 | met | digital layout |
| flow_antenna | Stock OpenROAD flow: antenna violations | tt | max 0 | 0 |  | 0 | met | digital layout |
| flow_setup | Stock OpenROAD flow: worst setup slack over the slow and fast corners | tt | min 0 | 0.1536 | ns | 0.154 | met | digital layout |
| flow_hold | Stock OpenROAD flow: worst hold slack over the slow and fast corners | tt | min 0 | 0.1116 | ns | 0.112 | met | digital layout |
| flow_derate | Stock OpenROAD flow: on-chip variation derate applied, early and late | tt | min 5 | 5 | % | 0 | met | digital layout |
| ref_spur_wire2x | Reference spur with the drawn blocks' extracted wire capacitance doubled | | quoted | not measured | dBc | | stretch | not run |
| ref4_spur | Sideband at 62.5 MHz offset (reference / 4), closed loop, transistors | | max -60 | not measured | dBc | | stretch | not run |
| standby_power | Power from both supplies in standby, the reference running, band code held | | max 200 | not measured | uW | | pending | not run |

**ebsc_sampler** (signoff/ebsc_sampler.toml): 30 met, 3 stretch.

| row | what | corner/conditions | limit | value | unit | margin | status | source |
|---|---|---|---|---|---|---|---|---|
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | tt | 31 to 94 | 67.017 | ps | 27 | met | extracted |
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | slow | 31 to 94 | 86.045 | ps | 7.95 | met | extracted |
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | fast | 31 to 94 | 52.087 | ps | 21.1 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | tt temp=-40 vdd=1.14 | 31 to 94 | 63.942 | ps | 30.1 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | tt temp=-40 vdd=1.26 | 31 to 94 | 65.111 | ps | 28.9 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | tt temp=27 vdd=1.14 | 31 to 94 | 66.941 | ps | 27.1 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | tt temp=27 vdd=1.26 | 31 to 94 | 67.253 | ps | 26.7 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | tt temp=105 vdd=1.14 | 31 to 94 | 70.044 | ps | 24 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | tt temp=105 vdd=1.26 | 31 to 94 | 69.887 | ps | 24.1 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | slow temp=-40 vdd=1.14 | 31 to 94 | 78.048 | ps | 16 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | slow temp=-40 vdd=1.26 | 31 to 94 | 78.978 | ps | 15 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | slow temp=27 vdd=1.14 | 31 to 94 | 81.902 | ps | 12.1 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | slow temp=27 vdd=1.26 | 31 to 94 | 81.671 | ps | 12.3 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | slow temp=105 vdd=1.14 | 31 to 94 | 86.045 | ps | 7.95 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | slow temp=105 vdd=1.26 | 31 to 94 | 85.113 | ps | 8.89 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | fast temp=-40 vdd=1.14 | 31 to 94 | 50.809 | ps | 19.8 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | fast temp=-40 vdd=1.26 | 31 to 94 | 52.087 | ps | 21.1 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | fast temp=27 vdd=1.14 | 31 to 94 | 53.024 | ps | 22 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | fast temp=27 vdd=1.26 | 31 to 94 | 53.74 | ps | 22.7 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | fast temp=105 vdd=1.14 | 31 to 94 | 55.423 | ps | 24.4 | met | extracted |
| sampling_window_supply | Width of the sampling pulse at the detector's input (VDD/2 crossings) at VDD 1.14 and 1.26 V and -40, 27 and 105 C, driving the real detector input, extracted layout | fast temp=105 vdd=1.26 | 31 to 94 | 55.833 | ps | 24.8 | met | extracted |
| detector_gain_drawn | Detector gain at the lock point, extracted layout | tt | min 1.5 | 2.51277 | mV/ps | 1.01 | met | extracted |
| detector_gain_drawn | Detector gain at the lock point, extracted layout | slow | min 1.5 | 1.61618 | mV/ps | 0.116 | met | extracted |
| detector_gain_drawn | Detector gain at the lock point, extracted layout | fast | min 1.5 | 3.22642 | mV/ps | 1.73 | met | extracted |
| detector_offset_drawn | Detector systematic offset, untrimmed, extracted layout (quoted) | tt | quoted | 13.6496 | ps |  | stretch | extracted |
| detector_offset_drawn | Detector systematic offset, untrimmed, extracted layout (quoted) | slow | quoted | 12.021 | ps |  | stretch | extracted |
| detector_offset_drawn | Detector systematic offset, untrimmed, extracted layout (quoted) | fast | quoted | 13.1952 | ps |  | stretch | extracted |
| detector_gain_supply | Detector gain at the lock point at VDD 1.14 and 1.26 V, extracted layout | tt vdd=1.14 | min 1.5 | 2.2485 | mV/ps | 0.748 | met | extracted |
| detector_gain_supply | Detector gain at the lock point at VDD 1.14 and 1.26 V, extracted layout | tt vdd=1.26 | min 1.5 | 2.6992 | mV/ps | 1.2 | met | extracted |
| detector_gain_supply | Detector gain at the lock point at VDD 1.14 and 1.26 V, extracted layout | slow vdd=1.14 | min 1.5 | 1.61618 | mV/ps | 0.116 | met | extracted |
| detector_gain_supply | Detector gain at the lock point at VDD 1.14 and 1.26 V, extracted layout | slow vdd=1.26 | min 1.5 | 1.63009 | mV/ps | 0.13 | met | extracted |
| detector_gain_supply | Detector gain at the lock point at VDD 1.14 and 1.26 V, extracted layout | fast vdd=1.14 | min 1.5 | 1.94876 | mV/ps | 0.449 | met | extracted |
| detector_gain_supply | Detector gain at the lock point at VDD 1.14 and 1.26 V, extracted layout | fast vdd=1.26 | min 1.5 | 3.22642 | mV/ps | 1.73 | met | extracted |
<!-- results:end -->
