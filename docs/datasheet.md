# ebsampleclock: datasheet

An 8.0 GHz (ratio 32) and 7.75 GHz (ratio 31) sampling-clock PLL from a 250 MHz reference, for the 8 GS/s
interleaved ADC of an IHP SG13G2 receiver. A sub-sampling loop: a charge-sampling phase detector samples the
oscillator's differential output during a short pulse cut from each reference edge; an OTA drives an RC
loop filter; a cross-coupled npn13G2 LC oscillator with a 5-bit switched MIM bank and a MOS varactor; a
divider chain (CML /2, CML /2, TSPC /32 or /31) with a tristate PFD and a small charge pump as a frequency
helper whose dead zone hands the loop to the detector; a glitch-free gated CML output buffer into 100 ohm
differential. A SystemVerilog controller, clocked by the divided oscillator, runs the start-up, band search,
lock and loss-of-lock flags, holdover on loss of reference, and standby with fast relock.

Status: **not released**. Both sign-off configurations end SIGNOFF OPEN: every figure below that has a
limit meets it except where the table says pending; what is not done is in "Limits of the design". Every
analog figure is from transistor schematics except where the table says extracted (so far only the drawn
pulse generator, and the row that uses it still counts as schematic); the loop-dynamics, noise, cold-start and
relock figures are from the sampled loop model, whose parameters are measured from schematic block runs at the
same corner. Jitter and phase noise are estimates from .noise and simulated sensitivities (ngspice's
devices are silent in transient).

Corners of every figure (signoff/ebsampleclock.limits.toml): **tt** (tt models, VDD 1.2 V, VCC 2.5 V,
27 C), **slow** (ss, VDD 1.14 V, VCC 2.375 V, 105 C, worst-case resistors, capacitors and HBTs), **fast** (ff,
VDD 1.26 V, VCC 2.625 V, -40 C, best-case). The oscillator's rows run each corner at -40, 27 and 105 C.

## Top figures

From the clean-clone CI run of commit 079a89e (2026-12-20 00:34 UTC, `.ci/run`: `signoff run` on both
configurations, SIGNOFF OPEN on both); the worst over the corners, copied from the generated tables below.

| figure | value (worst corner) | limit | source |
|---|---|---|---|
| output frequency | 8.0 GHz (ratio 32), 7.75 GHz (ratio 31) from 250 MHz | | |
| tuning range, 32 bands | lowest band edge at most 7.576 GHz (fast, -40 C), highest at least 8.199 GHz (slow, 105 C); 6.87-8.97 GHz over all corners | covers 7.70-8.05 GHz | schematic |
| smallest overlap of adjacent bands | 37 MHz (slow, -40 C) | at least 1 MHz | schematic |
| frequency error locked, closed transistor loop | 9.5 ppm (slow), 3.1 ppm (tt), 6.3 ppm (tt, ratio 31) | at most 10 ppm | schematic |
| integrated jitter 10 kHz-100 MHz | 0.162 ps rms (slow, ratio 31); 0.122 ps at tt, ratio 32 | at most 1.5 ps | model, estimate |
| closed-loop bandwidth, phase margin | 4.45-7.37 MHz; at least 71.0 deg | 4-8 MHz, 50 deg | model |
| cold start to the lock flag | 23.4 us (fast, ratio 31) | at most 30 us | model |
| relock after a standby of up to 1 ms | 3.15 us (fast, ratio 31) | at most 4 us | model |
| reference spur | -74.1 dBc (slow; read at 50 steps per VCO cycle, see limits) | at most -42 dBc | schematic |
| shortest output pulse while the enable toggles | 48.3 % of the period (tt, mismatch sample) | at least 45 % | schematic |
| power, locked, into 100 ohm differential | 32.9 mW (tt) | at most 45 mW | schematic |
| model against transistors, phase-step response | 6.4 % (tt), 19.1 % (fast), **55.5 % (slow): pending** | at most 20 % | model and schematic |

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
| lock, lol, lor, cal_fail | out | VDD | lock; loss of lock (sticky); loss of reference; band search failed | ebsc_ctrl |

Nets between the two views (all VDD-level CMOS):

| net | from -> to | what |
|---|---|---|
| band[4:0] -> b0..b4 | ctrl -> vco | band code, binary, b4 heaviest; a 1 switches its capacitor in: code 0 is the highest band, 31 the lowest |
| vco_en, bias_en | ctrl -> vco, bias | oscillator and bias on (low in standby; high during reset) |
| ota_en | ctrl -> ota | OTA on; low tristates its output (holdover, band search) |
| cp_en | ctrl -> cp | helper charge pump on (tracking) |
| pre_en | ctrl -> cp | holds vctrl at the pump's preset (0.554 / 0.568 / 0.582 V at slow / tt / fast, model bench) for the band search |
| sel31 | ctrl -> tspcdiv | 1 selects ratio 31; inverted for single clk cycles during the wake alignment |
| out_en | ctrl -> outbuf | output enable request, retimed at 8 GHz inside the buffer |
| div | tspcdiv -> ctrl clk, pfd, ctrl_clk | the VCO divided by 4 x ratio |
| ref4 | refbuf -> ctrl, pfd | reference / 4, 62.5 MHz, asynchronous to div |
| dz | pfd -> ctrl | 1 when the last ref4 cycle fell inside the helper's dead zone |

The analog top carries an estimated 20 fF of wire on each of div, ref4 and dz for the controller's inputs;
the controller's own input load and the routed wires are not in any bench (the flow has not run).

## Modes

| mode | how it is entered | what runs | output | flags |
|---|---|---|---|---|
| ratio 32 | CTRL[1] = 0 (after reset) | band search, then the sampling loop at 32 x f_ref = 8.0 GHz | as CTRL[2] | lock after 32 ref4 cycles in the dead zone |
| ratio 31 | write CTRL[1] = 1 | a new band search, then 31 x f_ref = 7.75 GHz (div = f_vco / 124) | as CTRL[2] | as above |
| standby | write CTRL[0] = 1 | bias and oscillator off, every enable low, band code kept; ctrl_clk stops; register writes are ignored | off | lock low |
| wake | wake high (asynchronous) | bias and oscillator restart with the held band and vctrl; the divider's phase is stepped onto ref4 (ALIGN); then tracking, no band search | returns to the CTRL[2] request when the state leaves standby, before lock | lock when locked |
| holdover | the reference stops: the controller's ref4 presence bit (a toggle every 4 ref4 cycles) stands for 64 ctrl_clk cycles (lor 1.06 us after the stop in the logic bench); also a band-search window that never completes (512 clk), which sets cal_fail too | OTA tristated, pump off, preset off: vctrl holds on the loop filter and the oscillator free-runs | runs | lor = 1, lock = 0 |
| return of the reference | 16 ref4 presence toggles without a time-out | one count window with vctrl still held; within 2 counts of 128: tracking with the held band, else a new band search | runs | lor = 0, lock when locked |
| manual band | CTRL[4] = 1 and MBAND | no band search: the written band, then tracking | as CTRL[2] | cal_fail if no lock within 1024 clk |
| fail | the search ends more than 4 counts off 256 over its final two windows (a reference 10 % off) | vctrl at the preset, OTA and pump off, until a register action (force search, ratio change, manual band) or a loss of reference | as CTRL[2] | cal_fail = 1 |

Figures of these modes (logic bench `tb/run_logic.py`, the RTL around the loop model with its typical
parameters, in the clean-clone CI run at 079a89e): cold start to lock 25.9 us at ratio 32 and 24.5 us at
ratio 31; lor set 1.06 us after the reference stops, the oscillator drifting 66 kHz (8 ppm) in 20 us of
holdover; relock 5.5 us after the reference returns from 10 us of absence (no band search); relock 1.64 us
after 1 ms of standby, 1.41-1.99 us over eight restart phases; cal_fail 1.1 us after a start with no
reference, 20-25 us with a reference 10 % off. The corner figures of cold start and relock are the model's
rows (table below: 20.1-23.4 us and 1.2-3.15 us).

Holdover drift: in standby the loop filter loses the current that the blocks on vctrl leak, -23 pA at tt
and -55 to -749 pA over the corners and ratios (model bench, bias off), so 0.28 mV (tt, ratio 32) to 10.3 mV
(fast, ratio 31) over 1 ms of standby, which the wake relock takes up. The leakage in holdover (bias on,
OTA disabled: its own output leaks under the bench's 1 pA resolution) has not been measured on the whole
vctrl node; the drift in holdover is the logic bench's model figure above.

## Start-up and register sequence

1. Apply VCC and VDD with rst_n low. (The benches ramp both together from zero in 2 ns; other supply
   orders were not simulated.) While rst_n is low the controller holds vco_en = bias_en = 1 (an
   asynchronous set), every other enable low and out_en low, and refbuf holds ref4 low. The bias starts in
   78 to 144 ns (benches/bias.sp over the corners) and the oscillator and dividers start with it, so
   ctrl_clk runs before the reset is released.
2. Release rst_n. It is synchronised into each clock domain by two flip-flops; ref4 rises at the second
   reference edge after the release.
3. BOOT (STATUS[6:4] = 0): 16 ctrl_clk cycles with vctrl held at the preset (pre_en = 1).
4. SEARCH (state 1): a binary search of the band code from 16, one 128-cycle ref4 window (2.05 us) per
   step, counting ctrl_clk cycles against the target 128 (either ratio); then the slowest code still fast
   and the next are each counted over two windows and the one nearer 256 is kept: nine windows, about
   22 us. The result is in BAND; COUNT holds the last window's count.
5. TRACK (state 2): pre_en = 0, cp_en = 1, ota_en = 1: the helper pulls the divider into its dead zone
   (+-125 to +-235 ps of ref4 against div), where it stops pumping and the sampling detector holds the phase.
   lock rises after 32 consecutive ref4 cycles inside the dead zone. Cold start to lock: at most 23.4 us
   (model, every corner and ratio). No lock within 1024 ctrl_clk cycles (16 us) starts a new search.
6. Enable the output: write CTRL = 0x04 (ratio 32) or 0x06 (ratio 31). The enable is retimed at 8 GHz in
   the buffer: no output pulse shorter than 48.3 % of the period at any corner or mismatch sample (glitch
   rows). A write that changes only CTRL[2] leaves the loop alone; a write that changes CTRL[1] or CTRL[4],
   or sets CTRL[3], restarts the band search (or the manual handover), so always write CTRL with the
   present ratio bit.
7. Standby: write CTRL with bit 0 set (keep bit 1). Wake: drive wake high (an asynchronous set, no clock
   needed; a pulse of 20 ns serves in the logic bench, and a wake held high makes a standby request pass
   straight through to a relock). WAKE (state 6) waits 8 ctrl_clk cycles, aligns the divider to ref4 (at
   most 127 cycles; at most about 55 unless the alignment goes round the whole period), then TRACK: relock at most 3.15 us after the wake (model).
8. Loss of lock: lol is sticky; clear it by writing STATUS with bit 1 set. Reading does not clear it.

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
| pulsegen | | 0.180 | 0.22 | |
| pfd | | 0.014 | 0.02 | |
| cp | | 0.243 | 0.29 | |
| **total** | **12.575** | **1.276** | **32.97** | 40.6 mW (limit 45 mW) |

The bias cell's currents include the 50 uA reference currents that it sources into each consumer's pin
(six from VCC, three from VDD); a consumer's own figure leaves them out. The controller is not in the
figure (its power needs the flow's netlist). In standby the output buffer alone still draws 3.6 mA from VCC
(outbuf bench); the whole IP's standby current has not been simulated.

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
switches at about VDD/2 (0.62 V at tt, model bench). Drive it 0..VDD. The benches drive a 250 MHz square
wave 0..VDD through 50 ohm with 100 ps edges (0-100 %, benches/refbuf.sp, cspd.sp) or 125 ps (benches/loop.sp);
benches/refbuf.sp also squares a 0..VDD sine. A sine of smaller amplitude or another common mode is not
supported (an AC-coupled input was tried and dropped: docs/notes/refbuf.md). The reference's own phase noise
is not in the jitter estimate: the model's reference share is the refbuf's device noise only. Within the
loop's 4-8 MHz bandwidth a reference's phase noise reaches the output multiplied by the ratio, +30.1 dB
(ratio 32) or +29.8 dB (ratio 31).

**Output.** clk_p, clk_n are the CML outputs of the gated buffer (outbuf), to be terminated in 100 ohm
differential at the converter. The benches load them with 100 ohm between clk_p and clk_n and an estimated
150 fF per side of pad and package (benches/outbuf.sp, benches/loop.sp). Differential swing into that load,
peak to peak: 148 / 169 / 192 mV at slow / tt / fast (outbuf bench, 8.0 GHz input of 0.5 V differential
peak). Disabled, the output rests at -84 mV differential at tt. The buffer draws about 5 mA from VCC
whether enabled or not (4.94 mA disabled, 5.05 mA enabled at tt) and 3.6 mA in standby.

**The controller's clock.** ctrl_clk is div: the oscillator divided by 128 at ratio 32 and by 124 at ratio
31, so 62.5 MHz at lock in either mode. During the band search it runs at the trial band's frequency / (4 x ratio)
(about 54 to 72 MHz over the bands, corners and ratios), in the wake alignment single periods are 4 oscillator
cycles shorter or longer, and in standby it stops. It is the clock of the register interface. The
controller's timing at that clock is analysed by the stock OpenROAD flow (flow/, bench flow) at slow and fast
with a 5 % derate: worst setup slack 3.69 ns (slow), worst hold slack 0.114 ns (fast), with a quarter of the
16 ns period (4 ns) budgeted for the register inputs and the outputs (flow/ebsc_ctrl.sdc; docs/notes/flow.md).

**Register interface.** Synchronous to ctrl_clk: the host presents reg_addr, reg_wdata and reg_we for a
rising edge of ctrl_clk; reg_rdata follows reg_addr combinationally. In standby ctrl_clk stops and writes are
ignored: the only way out of standby is wake (or rst_n).

**The routed logic.** ebsc_ctrl after the stock OpenROAD flow (`make flow`, run 2026-12-20 on the tree of
commit d94a77c with flow/ added; the flow's own reports, routed layout): 1,479 standard cells (179
flip-flops), 21,856 um2 of cells, 38 % of a 57,611 um2 core, on a die 277.6 um square (77,084 um2); no route,
antenna, slew, capacitance or fanout violation. The flow's own `make lvs` fails as installed and is left out.

## Plots

VCO tuning curves of all 32 bands at tt, slow and fast (27 C), schematic, from the oscillator bench's runs in
the clean-clone CI run at 079a89e (`docs/plot_tuning.py`):

![tuning curves](tuning_curves.png)

Phase noise at the output by source, tt, ratio 32: an estimate from simulated sensitivities and device
noise (the model's jitter estimate, replayed from the model bench's runs in the same CI run by
`docs/plot_phase_noise.py`; the totals of all six corners and ratios are written beneath it):

![phase noise](phase_noise.png)

The lock transient of the whole transistor loop at tt, ratio 32 (schematic; `docs/plot_lock.py`):

![lock transient](lock_transient.png)

The drawn pulse generator and charge-sampling detector (Magic scripts `layout/*.tcl`; `docs/plot_layout.py`):

![pulse generator layout](layout_pulsegen.png) ![detector layout](layout_cspd.png)

## Limits of the design

What `signoff/pending` lists, in plain words (each with its note in docs/notes/):

- **The model and the transistor loop disagree at slow.** After a phase step the model's response departs
  from the transistor loop's by 55.5 % of the step at slow (limit 20 %; 6.4 % at tt, 19.1 % at fast). At
  slow the loop deck finds no DC operating point of its own and starts from a forced power-up state; in an
  earlier run where its own operating point served, slow agreed to 10.6 %. The cause is not found, so the
  model's figures at slow (bandwidth, phase margin, jitter, cold start, relock) carry that doubt.
- **The logic has not been through the OpenROAD flow**: no routing, antenna, setup or hold figure, no area.
- **Only the pulse generator is signed off as drawn.** The detector is drawn (DRC-clean and LVS-matched in
  a local configuration) but the sampler configuration does not list it yet. Its extracted gain in that
  local run was 1.83 mV/ps at tt and 1.39 mV/ps at slow, under the 1.5 mV/ps floor that the loop's bandwidth
  was budgeted with; the loop has not been run with it. The pulse generator's row counts as schematic because
  its bench's load, the detector, has no layout in the configuration; the drawn pulse generator still carries
  the schematic's estimated wire loads as drawn capacitors, so its extraction counts them twice.
- **Not built**: the layout fault and the report of the spur and detector gain with doubled extracted wire
  capacitance.
- **Reference spur**: it is read at the loop run's own 50 steps per VCO cycle; the 200 steps that a spectrum
  needs, applied in a window, move the trap-integrated tank's frequency by about 1200 ppm, which the loop has
  not absorbed by the run's end (a run with the finer step at tt read -28.5 dBc while its frequency was
  still 302 ppm off). The -74 dBc is therefore not a converged figure, and the halving check (under 1 dB) is
  not shown.
- **Oscillator gain**: Kvco ripples 1.7x (tt, slow) to 2.4x (fast) over 0.3-0.8 V of vctrl and falls to
  29-136 MHz/V above 0.8 V. The model takes the chord over 0.45-0.75 V; with Kvco at the lock voltage the
  bandwidth would be 9.3 MHz (tt, ratio 32) or 3.4 MHz (fast, ratio 31), outside 4-8 MHz.
- **Detector**: its gain at slow is 0.71x of tt (outside the +-20 % aimed at); one of its HBTs sees a
  collector-emitter voltage of 1.71 V at fast, above BVCEO (1.4-1.6 V).
- **OTA**: its output resistance is 10 Mohm or more only above 0.31-0.42 V of vctrl.
- **Helper**: its dead zone is 125 ps at fast and 235 ps on the negative side at slow, 5 ps outside the
  130-230 ps aimed at.
- **Standby current**: the output buffer draws 3.6 mA from VCC with its bias off (its input, follower and
  output stages run on resistors). The standby current of the whole IP has not been simulated.
- **DC operating points**: ngspice finds no operating point for the whole loop deck at slow in any stage (the
  loop bench starts it from a power-up state forced as its initial solution), and a plain operating point of
  the pfd alone with both inputs high at fast lands on its flip-flops' metastable point. Both concern the DC
  solution that the simulator finds, not a failure seen in a transient run.
- Not in any bench: supply impedance and decoupling, supply rejection, ESD and pads, the package beyond
  150 fF per output, the routed controller.

## Figures

Every row of both configurations, generated from the sign-off's `spec/values.csv` by
`docs/make_datasheet.py` (`make datasheet` after `make signoff` writes the tables and the two plots anew).
The tables below are those of the clean-clone CI run of commit 079a89e (2026-12-20 00:34 UTC), copied from
that run's tree; they are to be regenerated from the final sign-off run, and the "Top figures" above with
them. Source: schematic or extracted (values.csv's netlist column), model, RTL.

<!-- results:begin -->
Generated by docs/make_datasheet.py from the sign-off's values of both configurations. Run: the clean-clone CI run (.ci/run, which runs signoff run on each configuration; SIGNOFF OPEN on both); commit 079a89e, 2026-12-20 00:34 UTC; values from build/signoff/ebsampleclock/spec/values.csv (copied from the run's tree) and build/signoff/ebsc_sampler/spec/values.csv (copied from the run's tree). Margin: distance inside the limit, in the row's unit (negative: outside). Source: schematic or extracted (values.csv's netlist column: the netlist simulated), model (the sampled loop model, its parameters from schematic block runs at the same corner), RTL.

### Each row at its worst corner

**ebsampleclock** (signoff/ebsampleclock.toml):

| row | what | limit | worst value (least margin) | where | unit | status | source |
|---|---|---|---|---|---|---|---|
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | max 7.7 | 7.576 | fast temp=-40 | GHz | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | min 8.05 | 8.199 | slow temp=105 | GHz | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | min 1 | 37.42 | slow temp=-40 | MHz | met | schematic |
| lock_typical | Closed loop, transistors: output frequency error over the last 16 reference cycles | max 10 | 3.132 | tt | ppm | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | max 10 | 9.451 | slow | ppm | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | min 20 | 24.82 | fast | ps | met | schematic |
| lock_ratio31 | Closed loop, transistors, sampling ratio 31 (7.75 GHz): frequency error | max 10 | 6.299 | tt ratio=31 | ppm | met | schematic |
| power | Power from both supplies, locked, output driving 100 ohm differential | max 45 | 32.92 | tt | mW | met | schematic |
| ref_spur | Reference spur at 250 MHz offset, closed loop, transistors | max -42 | -74.1 | slow | dBc | met | schematic |
| ref_spur_stretch | Reference spur, stretch target | max -45 | -74.1 | slow | dBc | stretch | schematic |
| glitch | Shortest output pulse while the enable toggles, as a share of the period | min 45 | 49.17 | slow | % | met | schematic |
| glitch_mismatch | Shortest output pulse while the enable toggles, every mismatch sample | min 45 | 48.3 | tt sample 1 | % | met | schematic |
| detector_gain | Detector gain at the lock point (quoted) | quoted | 1.817 to 2.741 | slow to fast | mV/ps | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | quoted | 12.55 to 16.34 | fast to tt | ps | stretch | schematic |
| detector_offset_sigma | Detector offset, one sigma of mismatch, untrimmed (quoted) | quoted | 0.8239 | tt, sigma of 8 samples | ps | stretch | schematic |
| ref_spur_wire2x | Reference spur with the drawn blocks' extracted wire capacitance doubled | quoted | not measured | - | dBc | stretch | not run |
| detector_gain_wire2x | Detector gain with the drawn blocks' extracted wire capacitance doubled | quoted | not measured | - | mV/ps | stretch | not run |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | max 1.5 | 0.1616 | slow ratio=31 | ps | met | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | max 1.1 | 0.1616 | slow ratio=31 | ps | stretch | model |
| bandwidth | Closed-loop bandwidth | 4 to 8 | 4.449 | slow ratio=31 | MHz | met | model |
| phase_margin | Phase margin | min 50 | 71.05 | tt ratio=32 | deg | met | model |
| cold_start | Cold start to the lock flag, band search included | max 30 | 23.41 | fast ratio=31 | us | met | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | max 4 | 3.152 | fast ratio=31 | us | met | model |
| agreement | Model against the whole transistor loop: error of the phase-step response | max 20 | 55.53 | slow | % | pending | model and schematic |
| logic_bench | Logic bench around the model: failed cases not on its listed misses | max 0 | 0 | tt |  | met | RTL with model |
| logic_cases | Logic bench: cases run | min 10 | 15 | tt |  | met | RTL with model |
| logic_listed_misses | Logic bench: listed misses (quoted) | quoted | 0 | tt |  | stretch | RTL with model |
| reset_unknown | Reset test in Icarus: output bits unknown after reset | max 0 | 0 | tt |  | met | RTL |
| reset_checked | Reset test in Icarus: output bits checked | min 16 | 24 | tt |  | met | RTL |
| flow_route | Stock OpenROAD flow: violations left after detailed routing | max 0 | not measured | - |  | pending | digital layout |
| flow_antenna | Stock OpenROAD flow: antenna violations | max 0 | not measured | - |  | pending | digital layout |
| flow_setup | Stock OpenROAD flow: worst setup slack over the slow and fast corners | min 0 | not measured | - | ns | pending | digital layout |
| flow_hold | Stock OpenROAD flow: worst hold slack over the slow and fast corners | min 0 | not measured | - | ns | pending | digital layout |
| flow_derate | Stock OpenROAD flow: on-chip variation derate applied, early and late | min 5 | not measured | - | % | pending | digital layout |

**ebsc_sampler** (signoff/ebsc_sampler.toml):

| row | what | limit | worst value (least margin) | where | unit | status | source |
|---|---|---|---|---|---|---|---|
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | 31 to 94 | 85.12 | slow | ps | met | schematic |
| detector_gain_drawn | Detector gain at the lock point, extracted layout | min 1.5 | not measured | - | mV/ps | pending | not run |
| detector_offset_drawn | Detector systematic offset, untrimmed, extracted layout (quoted) | quoted | not measured | - | ps | stretch | not run |

### Every value: each corner, temperature, ratio and sample

**ebsampleclock** (signoff/ebsampleclock.toml): 84 met, 6 pending, 17 stretch.

| row | what | corner/conditions | limit | value | unit | margin | status | source |
|---|---|---|---|---|---|---|---|---|
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | tt temp=-40 | max 7.7 | 7.20305 | GHz | 0.497 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | tt temp=27 | max 7.7 | 7.1978 | GHz | 0.502 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | tt temp=105 | max 7.7 | 7.19107 | GHz | 0.509 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | slow temp=-40 | max 7.7 | 6.88744 | GHz | 0.813 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | slow temp=27 | max 7.7 | 6.87939 | GHz | 0.821 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | slow temp=105 | max 7.7 | 6.87002 | GHz | 0.83 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | fast temp=-40 | max 7.7 | 7.5762 | GHz | 0.124 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | fast temp=27 | max 7.7 | 7.57182 | GHz | 0.128 | met | schematic |
| tuning_low | Lowest frequency reached (lowest band, control at its low end) | fast temp=105 | max 7.7 | 7.56623 | GHz | 0.134 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | tt temp=-40 | min 8.05 | 8.56892 | GHz | 0.519 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | tt temp=27 | min 8.05 | 8.56206 | GHz | 0.512 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | tt temp=105 | min 8.05 | 8.5502 | GHz | 0.5 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | slow temp=-40 | min 8.05 | 8.21593 | GHz | 0.166 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | slow temp=27 | min 8.05 | 8.20889 | GHz | 0.159 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | slow temp=105 | min 8.05 | 8.19856 | GHz | 0.149 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | fast temp=-40 | min 8.05 | 8.96996 | GHz | 0.92 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | fast temp=27 | min 8.05 | 8.96017 | GHz | 0.91 | met | schematic |
| tuning_high | Highest frequency reached (highest band, control at its high end) | fast temp=105 | min 8.05 | 8.94457 | GHz | 0.895 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | tt temp=-40 | min 1 | 57.6996 | MHz | 56.7 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | tt temp=27 | min 1 | 59.0859 | MHz | 58.1 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | tt temp=105 | min 1 | 58.9565 | MHz | 58 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | slow temp=-40 | min 1 | 37.4171 | MHz | 36.4 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | slow temp=27 | min 1 | 41.1136 | MHz | 40.1 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | slow temp=105 | min 1 | 45.5037 | MHz | 44.5 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | fast temp=-40 | min 1 | 71.1411 | MHz | 70.1 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | fast temp=27 | min 1 | 68.1809 | MHz | 67.2 | met | schematic |
| band_overlap | Smallest overlap of two adjacent bands over the control range | fast temp=105 | min 1 | 63.1445 | MHz | 62.1 | met | schematic |
| lock_typical | Closed loop, transistors: output frequency error over the last 16 reference cycles | tt | max 10 | 3.13215 | ppm | 6.87 | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | tt | max 10 | 3.13215 | ppm | 6.87 | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | slow | max 10 | 9.45071 | ppm | 0.549 | met | schematic |
| lock_corners | Closed loop, transistors, every corner: output frequency error over the last 16 reference cycles | fast | max 10 | 0.9581 | ppm | 9.04 | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | tt | min 20 | 25.6329 | ps | 5.63 | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | slow | min 20 | 27.1788 | ps | 7.18 | met | schematic |
| lock_start_error | Phase error, measured at the first reference edge, that the closed-loop run starts from | fast | min 20 | 24.8243 | ps | 4.82 | met | schematic |
| lock_ratio31 | Closed loop, transistors, sampling ratio 31 (7.75 GHz): frequency error | tt ratio=31 | max 10 | 6.29867 | ppm | 3.7 | met | schematic |
| power | Power from both supplies, locked, output driving 100 ohm differential | tt | max 45 | 32.9195 | mW | 12.1 | met | schematic |
| ref_spur | Reference spur at 250 MHz offset, closed loop, transistors | slow | max -42 | -74.0983 | dBc | 32.1 | met | schematic |
| ref_spur_stretch | Reference spur, stretch target | slow | max -45 | -74.0983 | dBc | 29.1 | stretch | schematic |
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
| detector_gain | Detector gain at the lock point (quoted) | tt | quoted | 2.36759 | mV/ps |  | stretch | schematic |
| detector_gain | Detector gain at the lock point (quoted) | slow | quoted | 1.81709 | mV/ps |  | stretch | schematic |
| detector_gain | Detector gain at the lock point (quoted) | fast | quoted | 2.74072 | mV/ps |  | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | tt | quoted | 16.3393 | ps |  | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | slow | quoted | 15.6995 | ps |  | stretch | schematic |
| detector_offset | Detector systematic offset, untrimmed (quoted) | fast | quoted | 12.5454 | ps |  | stretch | schematic |
| detector_offset_sigma | Detector offset, one sigma of mismatch, untrimmed (quoted) | tt, sigma of 8 samples | quoted | 0.823898 | ps |  | stretch | schematic |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | tt ratio=31 | max 1.5 | 0.130475 | ps | 1.37 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | tt ratio=32 | max 1.5 | 0.121739 | ps | 1.38 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | slow ratio=31 | max 1.5 | 0.161597 | ps | 1.34 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | slow ratio=32 | max 1.5 | 0.151943 | ps | 1.35 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | fast ratio=31 | max 1.5 | 0.129262 | ps | 1.37 | met | model |
| jitter | Integrated jitter 10 kHz to 100 MHz: estimate from .noise and simulated sensitivities | fast ratio=32 | max 1.5 | 0.114492 | ps | 1.39 | met | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | tt ratio=31 | max 1.1 | 0.130475 | ps | 0.97 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | tt ratio=32 | max 1.1 | 0.121739 | ps | 0.978 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | slow ratio=31 | max 1.1 | 0.161597 | ps | 0.938 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | slow ratio=32 | max 1.1 | 0.151943 | ps | 0.948 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | fast ratio=31 | max 1.1 | 0.129262 | ps | 0.971 | stretch | model |
| jitter_stretch | Integrated jitter, stretch target (estimate) | fast ratio=32 | max 1.1 | 0.114492 | ps | 0.986 | stretch | model |
| bandwidth | Closed-loop bandwidth | tt ratio=31 | 4 to 8 | 6.42736 | MHz | 1.57 | met | model |
| bandwidth | Closed-loop bandwidth | tt ratio=32 | 4 to 8 | 7.36755 | MHz | 0.632 | met | model |
| bandwidth | Closed-loop bandwidth | slow ratio=31 | 4 to 8 | 4.44935 | MHz | 0.449 | met | model |
| bandwidth | Closed-loop bandwidth | slow ratio=32 | 4 to 8 | 4.81115 | MHz | 0.811 | met | model |
| bandwidth | Closed-loop bandwidth | fast ratio=31 | 4 to 8 | 5.09124 | MHz | 1.09 | met | model |
| bandwidth | Closed-loop bandwidth | fast ratio=32 | 4 to 8 | 6.52542 | MHz | 1.47 | met | model |
| phase_margin | Phase margin | tt ratio=31 | min 50 | 72.0858 | deg | 22.1 | met | model |
| phase_margin | Phase margin | tt ratio=32 | min 50 | 71.0505 | deg | 21.1 | met | model |
| phase_margin | Phase margin | slow ratio=31 | min 50 | 74.2511 | deg | 24.3 | met | model |
| phase_margin | Phase margin | slow ratio=32 | min 50 | 73.8388 | deg | 23.8 | met | model |
| phase_margin | Phase margin | fast ratio=31 | min 50 | 73.1307 | deg | 23.1 | met | model |
| phase_margin | Phase margin | fast ratio=32 | min 50 | 72.0235 | deg | 22 | met | model |
| cold_start | Cold start to the lock flag, band search included | tt ratio=31 | max 30 | 22.8 | us | 7.2 | met | model |
| cold_start | Cold start to the lock flag, band search included | tt ratio=32 | max 30 | 22.416 | us | 7.58 | met | model |
| cold_start | Cold start to the lock flag, band search included | slow ratio=31 | max 30 | 22.592 | us | 7.41 | met | model |
| cold_start | Cold start to the lock flag, band search included | slow ratio=32 | max 30 | 22.88 | us | 7.12 | met | model |
| cold_start | Cold start to the lock flag, band search included | fast ratio=31 | max 30 | 23.408 | us | 6.59 | met | model |
| cold_start | Cold start to the lock flag, band search included | fast ratio=32 | max 30 | 22.816 | us | 7.18 | met | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | tt ratio=31 | max 4 | 2.528 | us | 1.47 | met | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | tt ratio=32 | max 4 | 2.24 | us | 1.76 | met | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | slow ratio=31 | max 4 | 2.608 | us | 1.39 | met | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | slow ratio=32 | max 4 | 2.496 | us | 1.5 | met | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | fast ratio=31 | max 4 | 3.152 | us | 0.848 | met | model |
| relock | Relock to the lock flag after a standby of up to 1 ms, band code held | fast ratio=32 | max 4 | 2.24 | us | 1.76 | met | model |
| agreement | Model against the whole transistor loop: error of the phase-step response | tt | max 20 | 6.35202 | % | 13.6 | met | model and schematic |
| agreement | Model against the whole transistor loop: error of the phase-step response | slow | max 20 | 55.5269 | % | -35.5 | pending | model and schematic |
| agreement | Model against the whole transistor loop: error of the phase-step response | fast | max 20 | 19.0629 | % | 0.937 | met | model and schematic |
| logic_bench | Logic bench around the model: failed cases not on its listed misses | tt | max 0 | 0 |  | 0 | met | RTL with model |
| logic_cases | Logic bench: cases run | tt | min 10 | 15 |  | 5 | met | RTL with model |
| logic_listed_misses | Logic bench: listed misses (quoted) | tt | quoted | 0 |  |  | stretch | RTL with model |
| reset_unknown | Reset test in Icarus: output bits unknown after reset | tt | max 0 | 0 |  | 0 | met | RTL |
| reset_checked | Reset test in Icarus: output bits checked | tt | min 16 | 24 |  | 8 | met | RTL |
| ref_spur_wire2x | Reference spur with the drawn blocks' extracted wire capacitance doubled | | quoted | not measured | dBc | | stretch | not run |
| detector_gain_wire2x | Detector gain with the drawn blocks' extracted wire capacitance doubled | | quoted | not measured | mV/ps | | stretch | not run |
| flow_route | Stock OpenROAD flow: violations left after detailed routing | | max 0 | not measured |  | | pending | digital layout |
| flow_antenna | Stock OpenROAD flow: antenna violations | | max 0 | not measured |  | | pending | digital layout |
| flow_setup | Stock OpenROAD flow: worst setup slack over the slow and fast corners | | min 0 | not measured | ns | | pending | digital layout |
| flow_hold | Stock OpenROAD flow: worst hold slack over the slow and fast corners | | min 0 | not measured | ns | | pending | digital layout |
| flow_derate | Stock OpenROAD flow: on-chip variation derate applied, early and late | | min 5 | not measured | % | | pending | digital layout |

**ebsc_sampler** (signoff/ebsc_sampler.toml): 3 met, 1 pending, 1 stretch.

| row | what | corner/conditions | limit | value | unit | margin | status | source |
|---|---|---|---|---|---|---|---|---|
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | tt | 31 to 94 | 68.692 | ps | 25.3 | met | schematic |
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | slow | 31 to 94 | 85.124 | ps | 8.88 | met | schematic |
| sampling_window | Width of the sampling pulse at the detector's input (VDD/2 crossings), driving the real detector input, extracted layout | fast | 31 to 94 | 52.207 | ps | 21.2 | met | schematic |
| detector_gain_drawn | Detector gain at the lock point, extracted layout | | min 1.5 | not measured | mV/ps | | pending | not run |
| detector_offset_drawn | Detector systematic offset, untrimmed, extracted layout (quoted) | | quoted | not measured | ps | | stretch | not run |
<!-- results:end -->
