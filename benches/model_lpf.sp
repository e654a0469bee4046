ebsampleclock model bench: the loop filter's impedance (lpf cell), for the fit of R, C1 and C2
* Run by benches/model.py. An ac current of 1 A into vctrl (no dc: rdc, 1 Gohm to a 0.6 V source, sets the
* operating point); v(vctrl) is the impedance. The script fits Y = s C2 + s C1 / (1 + s R C1) to it.
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

vbias vb 0 0.6
rdc vb vctrl 1G
iac 0 vctrl dc 0 ac 1
*@ xlpf lpf vctrl=vctrl VSS=0
