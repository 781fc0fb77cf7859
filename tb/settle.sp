* run the transient until the output has settled, shared by the pump testbenches

.csparam stop_s={run_limit}

* The run pauses every quarter microsecond from 3 us and ends once vout has moved by no more than 0.2 %
* over the last microsecond, or at run_limit. end_s is where the run ended, settled or not.
.control
let check_ns = 3000
let stop_ns = stop_s*1e9
let settled = 0
let check_s = check_ns*1e-9
stop when time > $&check_s
run
while check_ns < stop_ns
  let early_s = (check_ns - 1000)*1e-9
  let early_end_s = (check_ns - 950)*1e-9
  let late_s = (check_ns - 50)*1e-9
  let check_s = check_ns*1e-9
  meas tran start_v avg v(vout) from=$&early_s to=$&early_end_s
  meas tran end_v avg v(vout) from=$&late_s to=$&check_s
  if abs(end_v - start_v) <= 0.002*abs(end_v)
    let settled = 1
    break
  end
  let check_ns = check_ns + 250
  if check_ns > stop_ns
    let check_ns = stop_ns
  end
  delete all
  let check_s = check_ns*1e-9
  stop when time > $&check_s
  resume
end
if settled = 0
  let check_ns = stop_ns
end
let end_s = check_ns*1e-9
let run_us = end_s*1e6
print run_us
.endc
