* dlclkp_2 GATE falling hold sweep at tt, CLK slew 1.5 ns, looking for a chopped GCLK pulse
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include dlclkp_2.spice
.temp 25
.options method=gear reltol=1e-3

* CLK 50% at 3 ns and high until 8 ns, slews are 20-80% times
.param vdd=1.8 tclk=3n tfall=8n clock_ramp={1.5n/0.6} gate_ramp={0.01n/0.6} hold=0
.param tgate={tclk+hold}

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
VCLK clk 0 pwl(0 0 {tclk-clock_ramp/2} 0 {tclk+clock_ramp/2} {vdd} {tfall-clock_ramp/2} {vdd} {tfall+clock_ramp/2} 0)
VGATE gate 0 pwl(0 {vdd} {tgate-gate_ramp/2} {vdd} {tgate+gate_ramp/2} 0)
X1 clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_2
CLOAD gclk 0 5f

.control
let index = 0
compose starts values (-150p) (-30p)
compose stops values (200p) (-25p)
compose steps values 5p 0.1p
let pass = 0
while pass < 2
  let hold = starts[pass]
  while hold < stops[pass] + steps[pass] / 2
    alterparam hold = $&hold
    reset
    tran 1p 9.5n
    let offset = v(clk) * 0 + hold
    wrdata sweep_{$&index}.txt v(clk) v(gate) v(gclk) v(x1.a_643_307#) offset
    destroy all
    let hold = hold + steps[pass]
    let index = index + 1
  end
  let pass = pass + 1
end
.endc
.end
