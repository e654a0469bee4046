ebsampleclock bias: output currents, pin-voltage sensitivity, standby and supply currents (design bench)
* Schematic netlist of the bias cell. Three instances, each on its own VCC and VDD sources (all at the
* corner's {vcc} and {vdd}) so that each one's supply current is measured alone.
* x1: every output into a diode-connected consumer of its kind, through a 0 V ammeter: npn13G2 (Nx=1)
*     for ib_vco .. ib_outbuf (the HBT blocks' mirror diodes), sg13_lv_nmos 2/0.5 um for ib_tspc,
*     ib_cp and ib_pg (the CMOS blocks' mirror diodes). These loads are estimates of the consumers' inputs.
*     10 fF of estimated wire load on every output pin.
* x2, x3: every output held at 0.4 V (x2) and at 1.0 V (x3), the ends of the consumers' pin range.
* en: 0..VDD with 1 ns edges through 1 kohm (a logic driver), low until 1 us, high until 6 us, low again.
* Figures (uA unless named otherwise): i_NAME_ua, each output of x1 at 4.5-5.5 us (en high);
* i_NAME_04_ua, i_NAME_10_ua (x2, x3); icc_ua, idd_ua, itot_ua (x1, en high); standby: icc_off_ua,
* idd_off_ua (x1) and ioff_max_na (largest output of x2 and x3, pins held at 0.4 and 1.0 V), both at
* 0.5-0.9 us, en low since power-up (the standby steady state); after disabling: icc_dis_ua, idd_dis_ua,
* idis_max_na, the same at 8.5-9 us, 2.5 us after en fell (these include the kit MOS models' slow
* transient tail after a device turns off, about 0.1-1.7 uA, which the DC standby state does not have);
* ton_ns (en rising edge to ib_vco at 90 % of its on value); vce_max_v (largest collector-emitter
* voltage of the core's npn13G2 over the run).

vcc1 vcc1 0 {vcc}
vdd1 vdd1 0 {vdd}
vcc2 vcc2 0 {vcc}
vdd2 vdd2 0 {vdd}
vcc3 vcc3 0 {vcc}
vdd3 vdd3 0 {vdd}
ven ens 0 PWL(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
ren ens en 1k
cen en 0 5f

* ---- x1: diode loads
x1 vcc1 vdd1 0 en a1 a2 a3 a4 a5 a6 a7 a8 a9 bias
va1 a1 d1 0
va2 a2 d2 0
va3 a3 d3 0
va4 a4 d4 0
va5 a5 d5 0
va6 a6 d6 0
va7 a7 d7 0
va8 a8 d8 0
va9 a9 d9 0
xq1 d1 d1 0 0 npn13G2 Nx=1
xq2 d2 d2 0 0 npn13G2 Nx=1
xq3 d3 d3 0 0 npn13G2 Nx=1
xq4 d4 d4 0 0 npn13G2 Nx=1
xq5 d5 d5 0 0 npn13G2 Nx=1
xq6 d6 d6 0 0 npn13G2 Nx=1
xm7 d7 d7 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xm8 d8 d8 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xm9 d9 d9 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
ca1 a1 0 10f
ca2 a2 0 10f
ca3 a3 0 10f
ca4 a4 0 10f
ca5 a5 0 10f
ca6 a6 0 10f
ca7 a7 0 10f
ca8 a8 0 10f
ca9 a9 0 10f

* ---- x2: pins at 0.4 V; x3: pins at 1.0 V
x2 vcc2 vdd2 0 en b1 b2 b3 b4 b5 b6 b7 b8 b9 bias
vb1 b1 0 0.4
vb2 b2 0 0.4
vb3 b3 0 0.4
vb4 b4 0 0.4
vb5 b5 0 0.4
vb6 b6 0 0.4
vb7 b7 0 0.4
vb8 b8 0 0.4
vb9 b9 0 0.4
x3 vcc3 vdd3 0 en c1 c2 c3 c4 c5 c6 c7 c8 c9 bias
vc1 c1 0 1.0
vc2 c2 0 1.0
vc3 c3 0 1.0
vc4 c4 0 1.0
vc5 c5 0 1.0
vc6 c6 0 1.0
vc7 c7 0 1.0
vc8 c8 0 1.0
vc9 c9 0 1.0

.control
tran 2n 9u 0 5n
let ic1 = -i(vcc1)
let id1 = -i(vdd1)
let vceq1 = v(x1.c)
let vceq2 = v(x1.b) - v(x1.e2)
meas tran m_i_vco_ua avg i(va1) from=4.5u to=5.5u
meas tran m_i_cspd_ua avg i(va2) from=4.5u to=5.5u
meas tran m_i_ota_ua avg i(va3) from=4.5u to=5.5u
meas tran m_i_div1_ua avg i(va4) from=4.5u to=5.5u
meas tran m_i_div2_ua avg i(va5) from=4.5u to=5.5u
meas tran m_i_outbuf_ua avg i(va6) from=4.5u to=5.5u
meas tran m_i_tspc_ua avg i(va7) from=4.5u to=5.5u
meas tran m_i_cp_ua avg i(va8) from=4.5u to=5.5u
meas tran m_i_vco_04_ua avg i(vb1) from=4.5u to=5.5u
meas tran m_i_outbuf_04_ua avg i(vb6) from=4.5u to=5.5u
meas tran m_i_tspc_04_ua avg i(vb7) from=4.5u to=5.5u
meas tran m_i_cp_04_ua avg i(vb8) from=4.5u to=5.5u
meas tran m_i_vco_10_ua avg i(vc1) from=4.5u to=5.5u
meas tran m_i_outbuf_10_ua avg i(vc6) from=4.5u to=5.5u
meas tran m_i_tspc_10_ua avg i(vc7) from=4.5u to=5.5u
meas tran m_i_cp_10_ua avg i(vc8) from=4.5u to=5.5u
meas tran m_i_pg_ua avg i(va9) from=4.5u to=5.5u
meas tran m_i_pg_04_ua avg i(vb9) from=4.5u to=5.5u
meas tran m_i_pg_10_ua avg i(vc9) from=4.5u to=5.5u
meas tran m_icc_ua avg ic1 from=4.5u to=5.5u
meas tran m_idd_ua avg id1 from=4.5u to=5.5u
meas tran m_icc_off_ua avg ic1 from=0.5u to=0.9u
meas tran m_idd_off_ua avg id1 from=0.5u to=0.9u
meas tran m_icc_dis_ua avg ic1 from=8.5u to=9u
meas tran m_idd_dis_ua avg id1 from=8.5u to=9u
meas tran m_on2 max i(vb1) from=0.5u to=0.9u
meas tran m_on3 max i(vc1) from=0.5u to=0.9u
meas tran m_on4 max i(vb7) from=0.5u to=0.9u
meas tran m_on5 max i(vc7) from=0.5u to=0.9u
meas tran m_off2 max i(vb1) from=8.5u to=9u
meas tran m_off3 max i(vc1) from=8.5u to=9u
meas tran m_off4 max i(vb7) from=8.5u to=9u
meas tran m_off5 max i(vc7) from=8.5u to=9u
meas tran m_vq1 max vceq1 from=0 to=9u
meas tran m_vq2 max vceq2 from=0 to=9u
let i90 = 0.9 * m_i_vco_ua
meas tran t90 when i(va1)=i90 rise=1
let ton_ns = (t90 - 1.0005u) * 1e9
let itot_ua = (m_icc_ua + m_idd_ua) * 1e6
let ioff_max_na = 1e9 * max(max(m_on2, m_on3), max(m_on4, m_on5))
let idis_max_na = 1e9 * max(max(m_off2, m_off3), max(m_off4, m_off5))
let icc_dis_ua = m_icc_dis_ua * 1e6
let idd_dis_ua = m_idd_dis_ua * 1e6
let vce_max_v = max(m_vq1, m_vq2)
let i_vco_ua = m_i_vco_ua * 1e6
let i_cspd_ua = m_i_cspd_ua * 1e6
let i_ota_ua = m_i_ota_ua * 1e6
let i_div1_ua = m_i_div1_ua * 1e6
let i_div2_ua = m_i_div2_ua * 1e6
let i_outbuf_ua = m_i_outbuf_ua * 1e6
let i_tspc_ua = m_i_tspc_ua * 1e6
let i_cp_ua = m_i_cp_ua * 1e6
let i_vco_04_ua = m_i_vco_04_ua * 1e6
let i_outbuf_04_ua = m_i_outbuf_04_ua * 1e6
let i_tspc_04_ua = m_i_tspc_04_ua * 1e6
let i_cp_04_ua = m_i_cp_04_ua * 1e6
let i_vco_10_ua = m_i_vco_10_ua * 1e6
let i_outbuf_10_ua = m_i_outbuf_10_ua * 1e6
let i_tspc_10_ua = m_i_tspc_10_ua * 1e6
let i_cp_10_ua = m_i_cp_10_ua * 1e6
let i_pg_ua = m_i_pg_ua * 1e6
let i_pg_04_ua = m_i_pg_04_ua * 1e6
let i_pg_10_ua = m_i_pg_10_ua * 1e6
let icc_ua = m_icc_ua * 1e6
let idd_ua = m_idd_ua * 1e6
let icc_off_ua = m_icc_off_ua * 1e6
let idd_off_ua = m_idd_off_ua * 1e6
echo "i_vco_ua = $&i_vco_ua"
echo "i_cspd_ua = $&i_cspd_ua"
echo "i_ota_ua = $&i_ota_ua"
echo "i_div1_ua = $&i_div1_ua"
echo "i_div2_ua = $&i_div2_ua"
echo "i_outbuf_ua = $&i_outbuf_ua"
echo "i_tspc_ua = $&i_tspc_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "i_vco_04_ua = $&i_vco_04_ua"
echo "i_vco_10_ua = $&i_vco_10_ua"
echo "i_outbuf_04_ua = $&i_outbuf_04_ua"
echo "i_outbuf_10_ua = $&i_outbuf_10_ua"
echo "i_tspc_04_ua = $&i_tspc_04_ua"
echo "i_tspc_10_ua = $&i_tspc_10_ua"
echo "i_cp_04_ua = $&i_cp_04_ua"
echo "i_cp_10_ua = $&i_cp_10_ua"
echo "i_pg_ua = $&i_pg_ua"
echo "i_pg_04_ua = $&i_pg_04_ua"
echo "i_pg_10_ua = $&i_pg_10_ua"
echo "icc_ua = $&icc_ua"
echo "idd_ua = $&idd_ua"
echo "itot_ua = $&itot_ua"
echo "icc_off_ua = $&icc_off_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "ioff_max_na = $&ioff_max_na"
echo "idis_max_na = $&idis_max_na"
echo "icc_dis_ua = $&icc_dis_ua"
echo "idd_dis_ua = $&idd_dis_ua"
echo "ton_ns = $&ton_ns"
echo "vce_max_v = $&vce_max_v"
.endc
.end
