* decant-pump stage testbench: one stage and its transfer pair at a fixed input

* stage sets the levels of in and ref (run others with --at stage=1)
.param stage=3 iload=20u
* one step less the load droop i/(2 f c) on 5 pF
.param step={0.94*vdd - iload/(2*20e6*5e-12)}
.param in_level={vdd + (stage - 1)*step}
.param ref_level={stage > 1 ? vdd + (stage - 2)*step : 0}
.param in_start={stage > 1 ? 0 : in_level}
.param ref_start={stage > 2 ? 0 : ref_level}
* the cascode of the bypass pull-down sits at the higher of ref and vdd
.param hv_level={stage > 2 ? ref_level : vdd} hv_start={stage > 2 ? ref_start : vdd}
.param period=50n gap=1.5n edge=3n enable_edge=0.5n
.param tstop=3u

* input and reference
* nodes at vdd are up from the start, the pumped ones ramp up in 300 ns
vin in 0 pwl(0 {in_start} 300n {in_level})
vref ref 0 pwl(0 {ref_start} 300n {ref_level})
vhv hv 0 pwl(0 {hv_start} 300n {hv_level})

* plates, two phases with a both-high gap, through the driver's output resistance
vplate_a plate_a_source 0 pulse(0 {vdd} {period/2 - gap} {edge} {edge} {period/2 + gap - edge} {period})
rplate_a plate_a_source plate_a 300
vplate_b plate_b_source 0 pwl(0 0 {edge} {vdd} {period/2} {vdd} {period/2 + edge} 0 {period - gap} 0
+ {period - gap + edge} {vdd} {1.5*period} {vdd}) r={period/2}
rplate_b plate_b_source plate_b 300

* enables
* each opens about 1 ns after its plate settles at ground and closes 2.5 ns before the plate rises
vea ea_source 0 pulse(0 {vdd} {edge + 2n} {enable_edge} {enable_edge}
+ {period/2 - gap - 2.5n - edge - 2n - 2*enable_edge} {period})
rea ea_source ea 300
veb eb_source 0 pulse(0 {vdd} {period/2 + edge + 2n} {enable_edge} {enable_edge}
+ {period/2 - gap - 2.5n - edge - 2n - 2*enable_edge} {period})
reb eb_source eb 300

* device under test, running, its bypass off
xdut in out a b ea eb ref 0 ref hv 0 pump_stage
xpass a b out 0 pump_transfer

* pump capacitors
* ngspice's .if breaks the kit library, so both kinds are placed and the unused one hangs off 1 Gohm
xcap_a a_single plate_a pump_cap
xcap_b b_single plate_b pump_cap
xcap_series_a a_series plate_a pump_cap_series
xcap_series_b b_series plate_b pump_cap_series
rselect_a a a_single {stage > 2 ? 1g : 0.01}
rselect_b b b_single {stage > 2 ? 1g : 0.01}
rselect_series_a a a_series {stage > 2 ? 0.01 : 1g}
rselect_series_b b b_series {stage > 2 ? 0.01 : 1g}

* top-plate straps, estimated
cwire_a a 0 20f
cwire_b b 0 20f

* load: 20 pF and a sink that stays compliant near 0 V
cload out 0 20p
vsense out load 0
bload load 0 i={iload}*tanh(v(load)/0.1)

* device currents for the charge figures
.save v(in) v(out) v(ref) v(a) v(b) v(ea) v(eb) v(xdut.ga) v(xdut.gb) v(xdut.wa) v(xdut.wb)
+ v(xdut.eap) v(xdut.ebp) v(xdut.eapb) v(xdut.ebpb) v(xdut.ea_mid) v(xdut.eb_mid) v(xpass.wella) v(xpass.wellb)
+ @m.xdut.xprecharge_a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xprecharge_b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xpass.xpass_a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpass.xpass_b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xbypass_a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbypass_b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpull_down_a.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @rplate_a[i] @rea[i]

.tran 0.1n {tstop} uic

.control
run

* steady window: the last 10 periods, starting where plate a is low
let stop = time[length(time) - 1]
let start = stop - 500n
let inside = time ge start
let cycles = 10
meas tran out_v avg v(out) from=$&start to=$&stop
meas tran in_v avg v(in) from=$&start to=$&stop
meas tran ref_v avg v(ref) from=$&start to=$&stop
let step_v = out_v - in_v
echo "step_v = $&step_v"

* charge per cycle: forward is what the transfer pair passes into out, backward is summed over
* both precharge switches, both transfer switches and both bypass switches
* [id] of a kit mos is positive whichever way the channel conducts, so the direction is taken
* from the terminal voltages (a channel passes current from the higher terminal to the lower)
let precharge_a = @m.xdut.xprecharge_a.msky130_fd_pr__pfet_g5v0d10v5[id]
let precharge_b = @m.xdut.xprecharge_b.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_a = @m.xpass.xpass_a.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_b = @m.xpass.xpass_b.msky130_fd_pr__pfet_g5v0d10v5[id]
let bypass = @m.xdut.xbypass_a.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbypass_b.msky130_fd_pr__pfet_g5v0d10v5[id]
let backward = precharge_a*(v(a) gt v(in)) + precharge_b*(v(b) gt v(in)) + bypass*(v(out) gt v(in))
let backward = backward + pass_a*(v(out) gt v(a)) + pass_b*(v(out) gt v(b))
let delivered = pass_a*(v(a) gt v(out)) + pass_b*(v(b) gt v(out))
let backward_charge = integ(backward*inside)
let delivered_charge = integ(delivered*inside)
let reverse_pc = backward_charge[length(time) - 1]/cycles*1e12
let forward_pc = delivered_charge[length(time) - 1]/cycles*1e12
let reverse_pct = 100*reverse_pc/forward_pc
echo "forward_pc = $&forward_pc"
echo "reverse_pc = $&reverse_pc"
echo "reverse_pct = $&reverse_pct"

* junction forward bias, anode less cathode
let junction_1 = v(a) - v(xdut.wa)
let junction_2 = v(in) - v(xdut.wa)
let junction_3 = v(xdut.ga) - v(xdut.wa)
let junction_4 = v(ref) - v(xdut.ga)
let junction_5 = v(a) - v(xpass.wella)
let junction_6 = v(b) - v(xdut.wb)
let junction_7 = v(in) - v(xdut.wb)
let junction_8 = v(xdut.gb) - v(xdut.wb)
let junction_9 = v(ref) - v(xdut.gb)
let junction_10 = v(b) - v(xpass.wellb)
let junction_11 = v(xdut.eap) - v(in)
let junction_12 = v(xdut.eapb) - v(in)
let junction_13 = v(xdut.ebp) - v(in)
let junction_14 = v(xdut.ebpb) - v(in)
let junction_15 = v(ref) - v(xdut.eap)
let junction_16 = v(ref) - v(xdut.eapb)
let junction_17 = v(ref) - v(xdut.ebp)
let junction_18 = v(ref) - v(xdut.ebpb)
let junction_19 = -v(xdut.wa)
let junction_20 = -v(xdut.wb)
let junction_21 = -v(ref)
let junction_22 = (v(in) - v(out))*inside - 10*(1 - inside)
let junction_23 = v(out) - v(xpass.wella)
let junction_24 = v(out) - v(xpass.wellb)
let junction_25 = -v(xpass.wella)
let junction_26 = -v(xpass.wellb)
let forward_v = -10
let startup_forward_v = -10
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let steady = vecmax(junction_$index*inside - 10*(1 - inside))
  let early = vecmax(junction_$index*(1 - inside) - 10*inside)
  let forward_v = forward_v*(forward_v ge steady) + steady*(steady gt forward_v)
  let startup_forward_v = startup_forward_v*(startup_forward_v ge early) + early*(early gt startup_forward_v)
end
echo "forward_v = $&forward_v"
echo "startup_forward_v = $&startup_forward_v"

* largest gate-source, gate-drain or gate-body voltage
let oxide_1 = v(xdut.ga) - v(in)
let oxide_2 = v(xdut.ga) - v(a)
let oxide_3 = v(xdut.ga) - v(xdut.wa)
let oxide_4 = v(xdut.eap) - v(xdut.wa)
let oxide_5 = v(xdut.eap) - v(a)
let oxide_6 = v(xdut.eap) - v(xdut.ga)
let oxide_7 = v(xdut.eap) - v(ref)
let oxide_8 = v(b) - v(a)
let oxide_9 = v(b) - v(out)
let oxide_10 = v(xdut.gb) - v(in)
let oxide_11 = v(xdut.gb) - v(b)
let oxide_12 = v(xdut.gb) - v(xdut.wb)
let oxide_13 = v(xdut.ebp) - v(xdut.wb)
let oxide_14 = v(xdut.ebp) - v(b)
let oxide_15 = v(xdut.ebp) - v(xdut.gb)
let oxide_16 = v(xdut.ebp) - v(ref)
let oxide_17 = v(a) - v(out)
let oxide_18 = v(xdut.eap) - v(in)
let oxide_19 = v(xdut.eapb) - v(in)
let oxide_20 = v(xdut.eapb) - v(ref)
let oxide_21 = v(xdut.ebp) - v(in)
let oxide_22 = v(xdut.ebpb) - v(in)
let oxide_23 = v(xdut.ebpb) - v(ref)
let oxide_24 = v(b) - v(xpass.wella)
let oxide_25 = v(a) - v(xpass.wellb)
let gate_v = 0
let startup_gate_v = 0
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let steady = vecmax(abs(oxide_$index)*inside)
  let early = vecmax(abs(oxide_$index)*(1 - inside))
  let gate_v = gate_v*(gate_v ge steady) + steady*(steady gt gate_v)
  let startup_gate_v = startup_gate_v*(startup_gate_v ge early) + early*(early gt startup_gate_v)
end
echo "gate_v = $&gate_v"
echo "startup_gate_v = $&startup_gate_v"

* each capacitor of the series pairs, whole run
let coupling_1 = vecmax(abs(v(xdut.eap) - v(xdut.ea_mid)))
let coupling_2 = vecmax(abs(v(xdut.ea_mid) - v(ea)))
let coupling_3 = vecmax(abs(v(xdut.ebp) - v(xdut.eb_mid)))
let coupling_4 = vecmax(abs(v(xdut.eb_mid) - v(eb)))
let coupling_v = 0
foreach index 1 2 3 4
  let coupling_v = coupling_v*(coupling_v ge coupling_$index) + coupling_$index*(coupling_$index gt coupling_v)
end
echo "coupling_v = $&coupling_v"

* precharge gate drive: charge the pull-down takes from ga per cycle over its part of the swing
let pull_down = @m.xdut.xpull_down_a.msky130_fd_pr__nfet_g5v0d10v5[id]
let gate_charge = integ(pull_down*inside)
meas tran gate_low min v(xdut.ga) from=$&start to=$&stop
let gate_ff = gate_charge[length(time) - 1]/cycles/(in_v - gate_low)*1e15
echo "gate_ff = $&gate_ff"

* top-plate parasitic of a: charge through the plate while a falls with it, over the fall of a
* (plate a starts to fall 50 ns after start and the window opens 5 ns later)
let fall_start = start + 49n
let fall_end = start + 54.5n
let inside_fall = (time ge fall_start)*(time le fall_end)
let plate_charge = integ(@rplate_a[i]*inside_fall)
meas tran node_before find v(a) at=$&fall_start
meas tran node_after find v(a) at=$&fall_end
let node_ff = -plate_charge[length(time) - 1]/(node_before - node_after)*1e15
echo "node_ff = $&node_ff"

* load on ea: charge its source gives on a rising edge, over the swing
let edge_start = start + 4.5n
let edge_end = start + 8n
let inside_edge = (time ge edge_start)*(time le edge_end)
let enable_charge = integ(@rea[i]*inside_edge)
meas tran enable_high max v(ea) from=$&start to=$&stop
let enable_ff = enable_charge[length(time) - 1]/enable_high*1e15
echo "enable_ff = $&enable_ff"

* level-shifter delay: ea at half swing to ga through the middle of its range
let enable_half = enable_high/2
let gate_half = (in_v + ref_v)/2
meas tran shift_on_s trig v(ea) val=$&enable_half rise=1 td=$&start targ v(xdut.ga) val=$&gate_half fall=1 td=$&start
meas tran shift_off_s trig v(ea) val=$&enable_half fall=1 td=$&start targ v(xdut.ga) val=$&gate_half rise=1 td=$&start
let shift_on_ns = shift_on_s*1e9
let shift_off_ns = shift_off_s*1e9
echo "shift_on_ns = $&shift_on_ns"
echo "shift_off_ns = $&shift_off_ns"
.endc
.end
