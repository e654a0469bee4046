# ebsampleclock

ebsampleclock is an 8.0 GHz (and 7.75 GHz) sampling-clock PLL for the 8 GS/s interleaved ADC of an
IHP SG13G2 receiver. It is a sub-sampling loop built on a charge-sampling phase detector: a transconductor
on the oscillator's differential output integrates charge onto sampling capacitors during a short pulse
cut from each 250 MHz reference edge, and an OTA turns the held sample into the control current of an RC
loop filter. The oscillator is a cross-coupled npn13G2 LC core with a 5-bit switched MIM bank and a MOS
varactor, its coil a pi model (Q = 10) outside the cell. A divider chain (CML /2, CML /2, TSPC /32 or /31)
and a tristate PFD with a small charge pump form a frequency helper whose dead zone hands the loop over to
the sampling detector. A gated CML buffer, its enable retimed at 8 GHz, drives the converter through
100 ohm differential. HBT blocks run from VCC = 2.5 V, CMOS from VDD = 1.2 V.

```
 ref_in 250 MHz
   |
 [refbuf]--ref_ck--[pulsegen]--samp,rst-->[cspd]--pd_p/n-->[ota]--+--vctrl--[lpf]
   |                                 ^ lp/ln              ^ota_en|
   +--ref4 (62.5 MHz)--+             |                           v
   |                   |        [coil]==[vco]<--band b0..b4-- (logic)
   |                   |             |  |
   |                   |             |  +--->[outbuf]--> clk_p/clk_n  (100 ohm diff)
   |                   |             v        ^out_en (retimed at 8 GHz)
   |                   |        [cmldiv2]->[cmldiv2]->[tspcdiv /31 or /32]--div 62.5 MHz--+
   |                   v                                                                  |
   |                 [pfd]<---------------------------------------------------------------+
   |                   | up, dn (dead zone), dz                                           |
   |                 [cp]--(small current into vctrl; off inside the dead zone)           |
   +--------------------------------------> [logic, clocked by div] <-------------------+
 [bias] feeds every analog block.
```

## Results

Every figure below is copied from the sign-off's `spec/values.csv` by `docs/make_results.py`; each line
names its run and whether it comes from the schematic, the model or an extracted layout.

<!-- results:begin -->
<!-- results:end -->

## What stands and what does not

Every analog block of the diagram is a transistor schematic under `cells/` (its header gives the topology
and the reason for each size) and `spice/ebsc_analog.spice` wires them. The closed loop is simulated whole,
as transistors, by `benches/loop.py`. Not built yet: the control logic, the sampled loop model and its
agreement with the transistors, the logic's flow, the drawn detector and pulse generator, the faults and
the wire-capacitance report. `signoff/pending` lists each of these and every row not met, with its reason.
Design failures met on the way, with their causes and fixes, are in `docs/notes/`; `docs/design.md` holds
the contract between the blocks and the first-cut loop parameters.

Known limits of the first cut (schematic benches; details in the notes):
- the oscillator bench loads the tank with an estimate of the output buffer's input (16 fF per side
  against its measured 15 fF), since with the buffer cell in that deck the operating point failed at the
  fast corner (docs/notes/vco.md);
- the detector's gain falls to 1.1 mV/ps at the fast corner, where the sampling pulse is 47 ps wide
  (77 ps at tt, 123 ps at slow), and its untrimmed offset is +15 to +21 ps (docs/notes/cspd.md);
- the helper's dead zone is +481/-463 ps at the slow corner, above the 450 ps aimed at (docs/notes/pfd.md);
- tspcdiv stops dividing at the slow corner at -40 C for inputs of 1.94 GHz and up (docs/notes/tspcdiv.md);
- the closed-loop bench needs a power-up run to find the circuit's DC state
  (docs/notes/loop_operating_point.md), and takes over an hour per corner.

## Set-up and use

On a fresh machine with the kit (`$PDK_ROOT`), ngspice, xschem and `signoff`:

    make signoff     # the main job: builds the netlists from the schematics and runs the sign-off
    make test        # the tests: unit tests, then `signoff run` on every configuration in signoff/

Both install the Python packages that the project imports into `build/venv` first (`make setup`).
`.ci/run` does the same from a clean tree, with the apt packages it needs, and prints `signoff/pending`.

`signoff` is a tool that the project needs: it judges every row of the specification. Only its last line
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of what is not met yet.

## Power budget (typical corner, locked, 100 ohm differential load)

The budget that the blocks were sized to; the measured total is loop.power_mw in the results.

| block | supply | current | power |
|---|---|---|---|
| vco core | VCC | 3.0 mA | 7.5 mW |
| cmldiv2, 8 -> 4 GHz | VCC | 2.2 mA | 5.5 mW |
| cmldiv2, 4 -> 2 GHz | VCC | 2.2 mA | 5.5 mW |
| outbuf (retiming, gate, output into 100 ohm) | VCC | 6.0 mA | 15.0 mW |
| cspd | VCC | 1.0 mA | 2.5 mW |
| ota | VCC | 0.3 mA | 0.8 mW |
| bias (core and eight 50 uA outputs) | VCC, VDD | 0.6 mA | 1.4 mW |
| tspcdiv | VDD | 1.0 mA | 1.2 mW |
| refbuf, pulsegen, pfd, cp | VDD | 1.0 mA | 1.2 mW |
| **total** | | | **40.6 mW** (limit 45 mW) |

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | xschem leaf schematics and symbols, one block a file (header: topology and sizes) |
| `spice/` | hand-written SPICE above the leaves: `ebsc_analog.spice` wires every analog block |
| `benches/` | ngspice decks and their scripts; `measure.py` holds the project's measurements; `behavioural/` holds stand-ins used only as a bench aid |
| `signoff/` | the sign-off configuration, the locked limits copy, `pending` |
| `tests/` | unit tests, `tests/cases/` (inputs the project writes), `tests/fixtures/`, `tests/faults/` |
| `docs/` | `design.md` (contract between blocks), notes on design failures in `docs/notes/` |
