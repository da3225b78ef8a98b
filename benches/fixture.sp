* passram macro with its pin loads, shared by the whole-macro benches
.include $ROOT/netlist/column.sp
.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/bit.sp
.include $ROOT/netlist/array.sp
.include $ROOT/netlist/macro.sp

XMAC CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA 0 passram

* output pin loads
CQ0 Q0 0 20f
CQ1 Q1 0 20f
CQ2 Q2 0 20f
CQ3 Q3 0 20f
