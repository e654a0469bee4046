wrdata layout case: v(b) is half of v(a), and v(a) ramps 0 to 1 V in 1 ns
* Run: cd tests/cases && ngspice -b wrdata_divider.sp (writes wrdata_divider.txt and wrdata_divider_names.txt)
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
R2 b 0 1k
.options method=trap
.tran 0.1n 1n
.control
run
wrdata wrdata_divider.txt v(a) v(b)
set wr_vecnames
wrdata wrdata_divider_names.txt v(a) v(b)
.endc
.end
