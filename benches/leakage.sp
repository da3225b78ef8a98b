passram leakage: the array's cells and bitlines in standby, settled
.include $ROOT/netlist/column.sp
.include $ROOT/benches/stimulus/leakage_state.sp

* supplies: VPRE feeds only the bitline precharge, so its current is the current into the bitlines
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}
VVPRE VPRE 0 {vdd}

* standby levels through driver impedances: wordlines low, precharge on, mux off
RWL WLOFF 0 1k
RPCH PCH_N 0 1k
RRSEL RSEL_N VDD 1k
RWSEL WSEL 0 1k

* sixteen columns; SBL and WBL sit at VDD as the sense precharge and write keepers hold them
XCOL0 BL0 BLB0 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL1 BL1 BLB1 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL2 BL2 BLB2 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL3 BL3 BLB3 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL4 BL4 BLB4 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL5 BL5 BLB5 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL6 BL6 BLB6 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL7 BL7 BLB7 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL8 BL8 BLB8 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL9 BL9 BLB9 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL10 BL10 BLB10 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL11 BL11 BLB11 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL12 BL12 BLB12 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL13 BL13 BLB13 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL14 BL14 BLB14 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column
XCOL15 BL15 BLB15 VDD VDD VDD VDD WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF PCH_N RSEL_N WSEL VPRE VDDA 0 column

* replica column: sixteen cells on RBL, as in standby
XREP0 RBL RBLB WLOFF VDDA 0 replica_cell
XREP1 RBL RBLB WLOFF VDDA 0 replica_cell
XREP2 RBL RBLB WLOFF VDDA 0 replica_cell
XREP3 RBL RBLB WLOFF VDDA 0 replica_cell
XREP4 RBL RBLB WLOFF VDDA 0 replica_cell
XREP5 RBL RBLB WLOFF VDDA 0 replica_cell
XREP6 RBL RBLB WLOFF VDDA 0 replica_cell
XREP7 RBL RBLB WLOFF VDDA 0 replica_cell
XREP8 RBL RBLB WLOFF VDDA 0 replica_cell
XREP9 RBL RBLB WLOFF VDDA 0 replica_cell
XREP10 RBL RBLB WLOFF VDDA 0 replica_cell
XREP11 RBL RBLB WLOFF VDDA 0 replica_cell
XREP12 RBL RBLB WLOFF VDDA 0 replica_cell
XREP13 RBL RBLB WLOFF VDDA 0 replica_cell
XREP14 RBL RBLB WLOFF VDDA 0 replica_cell
XREP15 RBL RBLB WLOFF VDDA 0 replica_cell
XRPCH RBL RBLB PCH_N VPRE precharge

.options method=gear reltol=1e-4 itl4=200
.tran 0.5n 200n 0 5n

.control
set num_threads=1
save i(vvdda) i(vvpre)
run
meas tran vdda_current avg i(vvdda) from=150n to=200n
meas tran bitline_current avg i(vvpre) from=150n to=200n
let vdda_na = -vdda_current * 1e9
let bitline_na = -bitline_current * 1e9
let array_na = vdda_na + bitline_na
echo "array_na = $&array_na"
echo "vdda_na = $&vdda_na"
echo "bitline_na = $&bitline_na"
.endc
.end
