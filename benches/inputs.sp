passram input timing: setup and hold of A, D, WE and CE to the rising clock edge
* The control block with its decoders, row drivers, dummy row and replica column, inputs through
* 200 ohm and 10 fF as in the whole-macro benches. Each search moves one input's 50 ps edge
* against the clock edge at 2 ns and bisects for the smallest setup or hold that still captures
* the new value; A0 and D0 stand for their buses, whose latches are copies.

.param tclk=2n tedge=50p
.param toff=-1.5n v0a=0 v1a=0 v0d=0 v1d=0 v0w=0 v1w=0 v0c={vdd} v1c={vdd}

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* clock, rising at 2 ns and high to the end of the run
VCLK CLK_DRV 0 PWL(0 0 {tclk} 0 {tclk+tedge} {vdd})
RCLK CLK_DRV CLK 200
CCLK CLK 0 10f

* the input under test switches from v0 to v1 with its edge starting at tclk + toff
VA0 A0_DRV 0 PWL(0 {v0a} {tclk+toff} {v0a} {tclk+toff+tedge} {v1a})
RA0 A0_DRV A0 200
CA0 A0 0 10f
VD0 D0_DRV 0 PWL(0 {v0d} {tclk+toff} {v0d} {tclk+toff+tedge} {v1d})
RD0 D0_DRV D0 200
CD0 D0 0 10f
VWE WE_DRV 0 PWL(0 {v0w} {tclk+toff} {v0w} {tclk+toff+tedge} {v1w})
RWE WE_DRV WE 200
CWE WE 0 10f
VCE CE_DRV 0 PWL(0 {v0c} {tclk+toff} {v0c} {tclk+toff+tedge} {v1c})
RCE CE_DRV CE 200
CCE CE 0 10f

* the other inputs held at 0
RA1 A1 0 200
RA2 A2 0 200
RA3 A3 0 200
RA4 A4 0 200
RA5 A5 0 200
RD1 D1 0 200
RD2 D2 0 200
RD3 D3 0 200

* control and what it drives
XCTL CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RDONE RWL 0 0 0 0 AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3
+ WLEN PCH_N SAE RDEN WREN WPULSE WLOFF VDD 0 control
XPRE AL2 AL3 AL4 AL5 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD 0 predecoder
XROW0 PA0 PB0 WLOFF WL0 VDD 0 row_driver
XROW1 PA1 PB0 WLOFF WL1 VDD 0 row_driver
XROW2 PA2 PB0 WLOFF WL2 VDD 0 row_driver
XROW3 PA3 PB0 WLOFF WL3 VDD 0 row_driver
XROW4 PA0 PB1 WLOFF WL4 VDD 0 row_driver
XROW5 PA1 PB1 WLOFF WL5 VDD 0 row_driver
XROW6 PA2 PB1 WLOFF WL6 VDD 0 row_driver
XROW7 PA3 PB1 WLOFF WL7 VDD 0 row_driver
XROW8 PA0 PB2 WLOFF WL8 VDD 0 row_driver
XROW9 PA1 PB2 WLOFF WL9 VDD 0 row_driver
XROW10 PA2 PB2 WLOFF WL10 VDD 0 row_driver
XROW11 PA3 PB2 WLOFF WL11 VDD 0 row_driver
XROW12 PA0 PB3 WLOFF WL12 VDD 0 row_driver
XROW13 PA1 PB3 WLOFF WL13 VDD 0 row_driver
XROW14 PA2 PB3 WLOFF WL14 VDD 0 row_driver
XROW15 PA3 PB3 WLOFF WL15 VDD 0 row_driver
XCDEC AL0 AL1 RDEN WREN RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 VDD 0 column_decoder
XDUM WLEN RWL VDD 0 dummy_row
XREP RWL RBL RSBL RDONE PCH_N VDD VDDA 0 replica

* estimated loads: wordline wire and 34 access gates, the select lines and data lines across four bits
CWL0 WL0 0 17f
CWL1 WL1 0 17f
CWL2 WL2 0 17f
CWL3 WL3 0 17f
CWL4 WL4 0 17f
CWL5 WL5 0 17f
CWL6 WL6 0 17f
CWL7 WL7 0 17f
CWL8 WL8 0 17f
CWL9 WL9 0 17f
CWL10 WL10 0 17f
CWL11 WL11 0 17f
CWL12 WL12 0 17f
CWL13 WL13 0 17f
CWL14 WL14 0 17f
CWL15 WL15 0 17f
CRWL RWL 0 10f
CRSEL0 RSEL_N0 0 15f
CRSEL1 RSEL_N1 0 15f
CRSEL2 RSEL_N2 0 15f
CRSEL3 RSEL_N3 0 15f
CWSEL0 WSEL0 0 15f
CWSEL1 WSEL1 0 15f
CWSEL2 WSEL2 0 15f
CWSEL3 WSEL3 0 15f
CDL0 DL0 0 5f
CDL1 DL1 0 5f
CDL2 DL2 0 5f
CDL3 DL3 0 5f
CPCH PCH_N 0 40f
CSAE SAE 0 20f
CWP WPULSE 0 20f
CWLOFF WLOFF 0 8f

* the access flop starts clear, which spares the operating point a gmin search
.ic v(xctl.acc)=0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(al0) v(dl0) v(xctl.wel) v(xctl.acc)

* Vectors live in the plot of one analysis, so the search keeps its state in shell variables.
let tmp = @vdd[dc]
set vfull = "$&tmp"

foreach input a d w c
  foreach kind setup hold
    strcmp is_setup $kind setup
    set worst = -1e9
    set bracket_fails = 0

    * level is the value to capture; setup switches to it, hold switches away from it
    foreach level 0 1
      let tmp = $vfull * $level
      set fresh = "$&tmp"
      let tmp = $vfull * (1 - $level)
      set stale = "$&tmp"
      alterparam v0a=0
      alterparam v1a=0
      alterparam v0d=0
      alterparam v1d=0
      alterparam v0w=0
      alterparam v1w=0
      alterparam v0c=$vfull
      alterparam v1c=$vfull
      if $is_setup eq 0
        alterparam v0$input=$stale
        alterparam v1$input=$fresh
        set passing = -1.0e-9
        set failing = 0.5e-9
      else
        alterparam v0$input=$fresh
        alterparam v1$input=$stale
        set passing = 1.0e-9
        set failing = -0.5e-9
      end

      * both ends first, then eight halvings of the 1.5 ns bracket
      set trial_count = 0
      repeat 10
        if $trial_count eq 0
          set trial = $passing
        else
          if $trial_count eq 1
            set trial = $failing
          else
            let tmp = ($passing + $failing) / 2
            set trial = "$&tmp"
          end
        end
        alterparam toff=$trial
        reset
        tran 50p 3.6n
        strcmp is_a $input a
        strcmp is_d $input d
        strcmp is_w $input w
        if $is_a eq 0
          meas tran captured find v(al0) at=3.55n
        else
          if $is_d eq 0
            meas tran captured find v(dl0) at=3.55n
          else
            if $is_w eq 0
              meas tran captured find v(xctl.wel) at=3.55n
            else
              * END clears the access flop within the run, so CE is judged by the peak of ACCESS
              meas tran captured max v(xctl.acc) from=2n to=3.55n
            end
          end
        end
        let good = 0
        if $level eq 1
          if captured gt $vfull / 2
            let good = 1
          end
        else
          if captured lt $vfull / 2
            let good = 1
          end
        end
        if $trial_count eq 0
          if good eq 0
            set bracket_fails = 1
          end
        end
        if $trial_count eq 1
          if good eq 1
            set bracket_fails = 1
          end
        end
        if $trial_count gt 1
          if good eq 1
            set passing = $trial
          else
            set failing = $trial
          end
        end
        let tmp = $trial_count + 1
        set trial_count = "$&tmp"
      end

      * from the clock's 50% point to the input's, on the passing side of the bracket
      if $is_setup eq 0
        let tmp = -1e12 * $passing
      else
        let tmp = 1e12 * $passing
      end
      if tmp gt $worst
        set worst = "$&tmp"
      end
    end

    * a search that did not bracket prints no figure, so that its row fails
    if $bracket_fails eq 0
      strcmp is_a $input a
      strcmp is_d $input d
      strcmp is_w $input w
      strcmp is_c $input c
      if $is_setup eq 0
        if $is_a eq 0
          echo "setup_a_ps = $worst"
        end
      end
      if $is_setup eq 0
        if $is_d eq 0
          echo "setup_d_ps = $worst"
        end
      end
      if $is_setup eq 0
        if $is_w eq 0
          echo "setup_we_ps = $worst"
        end
      end
      if $is_setup eq 0
        if $is_c eq 0
          echo "setup_ce_ps = $worst"
        end
      end
      if $is_setup ne 0
        if $is_a eq 0
          echo "hold_a_ps = $worst"
        end
      end
      if $is_setup ne 0
        if $is_d eq 0
          echo "hold_d_ps = $worst"
        end
      end
      if $is_setup ne 0
        if $is_w eq 0
          echo "hold_we_ps = $worst"
        end
      end
      if $is_setup ne 0
        if $is_c eq 0
          echo "hold_ce_ps = $worst"
        end
      end
    else
      echo "inputs: the $kind search of input $input did not bracket"
    end
  end
end
.endc
.end
