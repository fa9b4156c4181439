* dlclkp_2 GATE falling hold sweep at tt, looking for a chopped GCLK pulse
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include dlclkp_2.spice
.temp 25
.options method=gear reltol=1e-3

* CLK 50% at 1 ns, 0.05 ns 20-80 slew, high until 3 ns; GATE falls at 0.01 ns slew
.param vdd=1.8 tclk=1n clock_ramp={0.05n/0.6} gate_ramp={0.01n/0.6} hold=0
.param tgate={tclk+hold}

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
VCLK clk 0 pwl(0 0 {tclk-clock_ramp/2} 0 {tclk+clock_ramp/2} {vdd} {3n-clock_ramp/2} {vdd} {3n+clock_ramp/2} 0)
VGATE gate 0 pwl(0 {vdd} {tgate-gate_ramp/2} {vdd} {tgate+gate_ramp/2} 0)
X1 clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_2
CLOAD gclk 0 5f

.control
let hold = -200p
let index = 0
while hold < -49.5p
  alterparam hold = $&hold
  reset
  tran 1p 3.5n
  wrdata sweep_{$&index}.txt v(clk) v(gate) v(gclk) v(x1.a_643_307#)
  echo hold $&index $&hold
  destroy all
  let hold = hold + 1p
  let index = index + 1
end
.endc
.end
