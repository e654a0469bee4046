"""ebsampleclock's sampled z-domain loop model (numpy, scipy): one file per part of the loop.

params     the record of measured parameters (benches/model.py measures it)
detector   the charge-sampling phase detector and its hold
filter     the OTA into the loop filter impedance (and the varactor feed)
oscillator the VCO: its bands and the phase it integrates
helper     the frequency helper (pfd and charge pump) with its dead zone
loop       open-loop gain on the unit circle, closed-loop transfer functions, bandwidth, phase margin
noise      the jitter estimate from device noise, shaped by the loop
plant      the analog loop in time, as the logic sees it (one reference cycle at a time); the logic
           itself runs around it in Icarus (tb/test_ctrl.py, and tb/run_sequence.py for the model bench)
settle     the closed-loop bench's start in time: its 16-cycle frequency error and the settling time
"""
