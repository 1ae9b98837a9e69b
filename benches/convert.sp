eskar convert bench: calibrate, convert eight dc inputs back to back, then two single conversions
.include $ROOT/spice/eskar_core.spice
.include $ROOT/benches/controller.spice
.include $ROOT/benches/harness.spice

* timing in clock periods of 8.333 ns (fclk = 120 MHz)
* rst_n rises at 4.5 periods, so the controller sees it at edge 5
* the first frame tracks at edge 110, once the last correction is stored and cal_done has risen
.param trst={4.5/fclk}
.param top_rst_delay=0
.param tframe={110/fclk}
.param tstep={tframe-1/fclk+1n}

* inputs, each stepped in during the reset cycle before its frame
.param d1=-0.55 d2=-0.41 d3=-0.24 d4=-0.07 d5=0.05 d6=0.21 d7=0.38 d8=0.56
.param f={12/fclk}

* single mode: cont falls in the eighth frame, and each start follows at least 20 idle cycles
* the second idle holds the window over which idle power is read, one pump period long
.param d9=-0.33 d10=0.47
.param tcont={tframe+7*f+3/fclk+1n}
.param tidle={tframe+8*f}
.param tsingle1={tidle+21/fclk+2.5n}
.param tsingle2={tsingle1+42/fclk}
.param tinput9={tidle+2/fclk} tinput10={tsingle1+24/fclk}
.param tstop={tsingle2+21/fclk}
.csparam tframe={tframe} tsingle2={tsingle2} tstop={tstop} frequency={fclk}
.csparam idle_cycles=16

vip vip_src 0 pwl(0 {vcm}
+ {tstep} {vcm} {tstep+tedge} {vcm+d1/2} {tstep+f} {vcm+d1/2} {tstep+f+tedge} {vcm+d2/2}
+ {tstep+2*f} {vcm+d2/2} {tstep+2*f+tedge} {vcm+d3/2} {tstep+3*f} {vcm+d3/2} {tstep+3*f+tedge} {vcm+d4/2}
+ {tstep+4*f} {vcm+d4/2} {tstep+4*f+tedge} {vcm+d5/2} {tstep+5*f} {vcm+d5/2} {tstep+5*f+tedge} {vcm+d6/2}
+ {tstep+6*f} {vcm+d6/2} {tstep+6*f+tedge} {vcm+d7/2} {tstep+7*f} {vcm+d7/2} {tstep+7*f+tedge} {vcm+d8/2}
+ {tinput9} {vcm+d8/2} {tinput9+tedge} {vcm+d9/2} {tinput10} {vcm+d9/2} {tinput10+tedge} {vcm+d10/2})
vin vin_src 0 pwl(0 {vcm}
+ {tstep} {vcm} {tstep+tedge} {vcm-d1/2} {tstep+f} {vcm-d1/2} {tstep+f+tedge} {vcm-d2/2}
+ {tstep+2*f} {vcm-d2/2} {tstep+2*f+tedge} {vcm-d3/2} {tstep+3*f} {vcm-d3/2} {tstep+3*f+tedge} {vcm-d4/2}
+ {tstep+4*f} {vcm-d4/2} {tstep+4*f+tedge} {vcm-d5/2} {tstep+5*f} {vcm-d5/2} {tstep+5*f+tedge} {vcm-d6/2}
+ {tstep+6*f} {vcm-d6/2} {tstep+6*f+tedge} {vcm-d7/2} {tstep+7*f} {vcm-d7/2} {tstep+7*f+tedge} {vcm-d8/2}
+ {tinput9} {vcm-d8/2} {tinput9+tedge} {vcm-d9/2} {tinput10} {vcm-d9/2} {tinput10+tedge} {vcm-d10/2})

vpd pd 0 0
vcont cont 0 pwl(0 {vdd} {tcont} {vdd} {tcont+tedge} 0)
vstart start 0 pwl(0 0 {tsingle1} 0 {tsingle1+tedge} {vdd} {tsingle1+4/fclk} {vdd} {tsingle1+4/fclk+tedge} 0
+ {tsingle2} 0 {tsingle2+tedge} {vdd} {tsingle2+4/fclk} {vdd} {tsingle2+4/fclk+tedge} 0)

.control
set num_threads=1
* xspice would cut trtol to 1 and triple the time points for no gain in accuracy
set xtrtol=7
save v(vip_src) v(vin_src) v(eoc) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ i(vdd) i(vrp) i(vrn) i(vcm) v(xdut.top_p) v(xdut.top_n) v(vcm) v(vdd) v(comp_en) v(boost_en)

* the operating point of the clocked core with its controller does not converge, so it powers up from zero
tran 0.5n $&tstop uic

* every capacitor's value, for the model that this bench's post runs on the same inputs
show c : capacitance

* codes, read half a period after each eoc, and the input at the sources two periods before it
let k = 1
while k <= 10
  meas tran teoc when v(eoc)=0.6 rise=$&k
  let tread = teoc + 4.1667n
  let code = 0
  let bit = 0
  while bit < 10
    meas tran level find v(code$&bit) at=$&tread
    if level > 0.5
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let tinput = teoc - 16.667n
  meas tran vpin find v(vip_src) at=$&tinput
  meas tran vnin find v(vin_src) at=$&tinput
  let input = vpin - vnin
  echo "conversion $&k $&input $&code $&teoc"
  let k = k + 1
end

* power over the eight frames back to back, controller apart
let tlast = tframe + 96/frequency
let pvdd = -v(vdd)*i(vdd)
let prefs = -0.9*i(vrp) - 0.3*i(vrn) - 0.6*i(vcm)
let ptotal = pvdd + prefs
meas tran pa avg pvdd from=$&tframe to=$&tlast
meas tran pr avg prefs from=$&tframe to=$&tlast
let power = (pa + pr)*1000
echo "power_mw = $&power"

* idle power over one pump period before the second start
let tidle_from = tsingle2 - idle_cycles/frequency
meas tran pidle avg ptotal from=$&tidle_from to=$&tsingle2
let idle_power = pidle*1e6
echo "idle_power_uw = $&idle_power"

* energy of the last single frame above idle, from the edge that raises comp_en to the end of the
* frame's reset cycle
meas tran ton when v(comp_en)=0.6 rise=last
let tfrom = floor(ton*frequency)/frequency
let tto = floor(teoc*frequency)/frequency + 1/frequency
meas tran eframe integ ptotal from=$&tfrom to=$&tto
let frame_energy = (eframe - pidle*(tto - tfrom))*1e12
let frame_cycles = (tto - tfrom)*frequency
echo "frame_energy_pj = $&frame_energy"
echo "single_frame_cycles = $&frame_cycles"

* top plates against vcm at the end of the first preset (edge 29, before the release arrives)
let tpreset = 29/120e6
let top_dp = v(xdut.top_p) - v(vcm)
let top_dn = v(xdut.top_n) - v(vcm)
meas tran vtp find top_dp at=$&tpreset
meas tran vtn find top_dn at=$&tpreset
let preset_p = vtp/1.171875m
let preset_n = vtn/1.171875m
echo "preset_top_p_lsb = $&preset_p"
echo "preset_top_n_lsb = $&preset_n"
.endc
.end
