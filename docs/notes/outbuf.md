# outbuf: design failures and their fixes

Hand runs of benches/outbuf.sp with a per-device VCE/VCB print, schematic, at the signoff corners.

## 1. Bias chain over BVCEO at VCC = 2.625 V
- What failed: first cut, fast corner (VCC 2.625 V, -40 C): QR (beta-helped reference) VCE 1.69 V, QM1 (copy of ib
  into the PMOS mirror) 1.57 V, QBI (vbi current sink) 1.42 V, QH (beta helper) 1.39 V.
- Cause: each of these hangs a single HBT from a node one PMOS VSG or two Vbe below VCC, leaving 1.4-1.7 V across it.
- Fix: series resistors that take 0.4-0.6 V: RXM 8 kohm (QM1), RXR 4 kohm (QR), RBI2/RBI3 10 kohm in all (QBI),
  RH 10 kohm (QH). Worst of the chain now about 1.33 V (QR, fast, -40 C).

## 2. Enable converter pair over BVCEO during an enable edge
- What failed: QE1/QE2 (npn pair with bases on the CMOS inverter outputs ent/enb) reached VCE 1.97 V at the fast corner,
  transiently, on each enable edge.
- Cause: during an edge enb and ent are both below a Vbe for tens of ps (the second inverter follows the first), so both
  devices turn off, the tail node ee falls to 0 V through RTE, and the off cascode's emitter floats up to about vbi - 0.3 V.
- Fix: RXE between the cascode emitters keeps the off cascode conducting; QE3 (base at vref = 0.9 VDD, collector on VDD)
  holds ee up while both inputs are low and stays off otherwise; the cascode base vcas sits 50 mV under vbi to share the
  voltage between QK and QE over temperature. Worst now about 1.37 V (QE1, fast, 105 C, during the edge).

## 3. Output and input tail sources at the fast corner, hot
- What failed: with RSO 100 ohm and RSI 400 ohm, QTO reached 1.45 V and QTI 1.38 V at fast, 105 C (small Vbe raises the
  emitter node of the switching pair).
- Fix: RSO 150 ohm (0.45 V at 3 mA), RSI 600 ohm (0.3 V at 0.5 mA).

## 4. Retimed enable settling late in the low phase (margin, not a failure of the row)
- Seen: at the slow corner, with L2 at 0.3 mA and 1 kohm loads and a Nx=2 enable pair in the gate, the retimed enable
  q2p - q2n crossed zero only 20 ps before the next rising clock edge when the enable edge reached L1 just before L1 closed;
  the first output pulse after that enable was 48.2 % of the period.
- Fix: L2 0.4 mA with 750 ohm loads (same 0.3 V swing), gate enable pair and dummy cascode Nx=1 (less load on L2): the
  worst margin is now 25 ps at the slow corner.

## Seen, not fixed
- ngspice prints "The temperature limiting function received NaN" once during the operating point of some runs (HBT
  self-heating, a known report on this kit); the operating point and the transient complete and the figures are finite.
  Self-heating stays on (selft=1).
- The top devices of the latches dip to VCE of about 0.25 V at the slow corner for a few ps around clock edges (soft
  saturation); the pulse figures there stay above 49 %.
