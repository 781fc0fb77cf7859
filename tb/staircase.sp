* load staircase of the whole pump, each level held until the output has settled, for the model testbench

vstair stair 0 dc 0
bstair load 0 i=v(stair)*tanh(v(load)/0.1)

.csparam stop_s={tstop}

* The run pauses every quarter microsecond. A level ends once vout has moved by no more than 0.2 % over
* the last microsecond, after 3 us for the cold start and 1 us for every later level, or at 16 us.
* The including deck composes levels, the load of each level in order. Each level_end_us line gives
* where a level ended, and level_settled whether it settled there.
.control
let level_count = length(levels)
let level = 0
let current = levels[0]
alter @vstair[dc] = $&current
let level_start_ns = 0
let minimum_ns = 3000
let maximum_ns = 16000
let check_ns = 3000
let stop_ns = stop_s*1e9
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
  let held_ns = check_ns - level_start_ns
  let settled = abs(end_v - start_v) <= 0.002*abs(end_v)
  if held_ns >= minimum_ns
    if settled or held_ns >= maximum_ns
      let level_end_us = check_ns/1000
      let level_settled = settled
      print level_end_us level_settled
      let level = level + 1
      if level >= level_count
        break
      end
      let current = levels[level]
      alter @vstair[dc] = $&current
      let level_start_ns = check_ns
      let minimum_ns = 1000
    end
  end
  let check_ns = check_ns + 250
  delete all
  let check_s = check_ns*1e-9
  if check_ns < stop_ns
    stop when time > $&check_s
  end
  resume
end
if level < level_count
  echo "Error: the staircase reached the end of the run at level $&level"
end
.endc
