* logic row bench: the switch drives in static mode, their skew after a clock edge, and the
* setup and hold of the code pins

vsupply vdd 0 {vdd}
xrow d0 d1 d2 d3 d4 d5 d6 d7 clk
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ vdd 0 logic_row

* every drive loaded by the gate of a switch of the default and DAC sets
xloadp0 0 swp0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn0 0 swn0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp1 0 swp1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn1 0 swn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp2 0 swp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn2 0 swn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp3 0 swp3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn3 0 swn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp4 0 swp4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn4 0 swn4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp5 0 swp5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn5 0 swn5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp6 0 swp6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn6 0 swn6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp7 0 swp7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn7 0 swn7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp8 0 swp8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn8 0 swn8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp9 0 swp9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn9 0 swn9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp10 0 swp10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn10 0 swn10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp11 0 swp11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn11 0 swn11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp12 0 swp12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn12 0 swn12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp13 0 swp13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn13 0 swn13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp14 0 swp14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn14 0 swn14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp15 0 swp15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn15 0 swn15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp16 0 swp16 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn16 0 swn16 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp17 0 swp17 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn17 0 swn17 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadp18 0 swp18 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
xloadn18 0 swn18 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
* The code pins share one source in the transient, which steps the code between 0 and 255.
* The operating points alter each pin's dc value. Each later alter of a PWL source keeps its
* number of points, because ngspice 45 corrupted its memory when the count changed.
vclk clk 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd})
vdata data 0 dc 0 pwl(0 0 1.5n 0 1.55n {vdd} 5.5n {vdd} 5.55n 0)
vd0 d0 data 0
vd1 d1 data 0
vd2 d2 data 0
vd3 d3 data 0
vd4 d4 data 0
vd5 d5 data 0
vd6 d6 data 0
vd7 d7 data 0

.control
op
set supply = $&v(vdd)
let value = $supply / 2
set half = $&value

* static mode: CLK high, each code set on the pins
set static_error_v = 0
foreach code 0 127 128 255
  foreach bit 0 1 2 3 4 5 6 7
    let value = $supply * (floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1)))
    alter vd$bit dc = $&value
  end
  op
  foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    if $segment < 15
      let on = $supply * (floor($code / 16) >= $segment + 1)
    else
      let on = $supply * (floor($code / 2 ^ (18 - $segment)) - 2 * floor($code / 2 ^ (19 - $segment)))
    end
    let error = abs(v(swp$segment) - on)
    if error > $static_error_v
      set static_error_v = $&error
    end
    let error = abs(v(swn$segment) - $supply + on)
    if error > $static_error_v
      set static_error_v = $&error
    end
  end
end
foreach bit 0 1 2 3 4 5 6 7
  alter vd$bit dc = 0
end

* clock edges: the code steps 0 to 255 and back while CLK is low, and the next rising
* edge moves every drive; edge 1 turns the drives on and edge 2 turns them off
tran 10p 10n
meas tran clock_1 when v(clk)=$half rise=1 from=2n
meas tran clock_2 when v(clk)=$half rise=1 from=6n
set skew_ps = 0
set clock_to_output_ps = 0
foreach edge 1 2
  let start = clock_$edge
  let stop = start + 2n
  let earliest = stop
  foreach side p n
    let first = stop
    let last = start
    foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
      meas tran crossing when v(sw$side$segment)=$half cross=1 from=$&start to=$&stop
      if crossing < first
        let first = crossing
      end
      if crossing > last
        let last = crossing
      end
    end
    let value = 1e12 * (last - first)
    if value > $skew_ps
      set skew_ps = $&value
    end
    let value = 1e12 * (last - start)
    if value > $clock_to_output_ps
      set clock_to_output_ps = $&value
    end
    if first < earliest
      let earliest = first
    end
  end
  let value = earliest - start
  if $edge = 1
    set earliest_rise = $&value
  else
    set earliest_fall = $&value
  end
end

* setup: with CLK held high the code steps 0 to 255 at 1 ns and back at 4 ns. The setup is
* the lead at which the slowest drive through the decoder arrives with the fastest one
* after a clock edge.
alter @vclk[pwl] = [ 0 $supply 1n $supply 2n $supply 3n $supply 4n $supply 5n $supply 6n $supply 7n $supply 8n $supply ]
alter @vdata[pwl] = [ 0 0 1n 0 1.05n $supply 4n $supply 4.05n 0 ]
tran 10p 7n
set setup_ps = -1e6
foreach edge 1 2
  if $edge = 1
    let start = 1.025n
    set earliest = $earliest_rise
  else
    let start = 4.025n
    set earliest = $earliest_fall
  end
  let stop = start + 3n
  let last = start
  foreach side p n
    foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
      meas tran crossing when v(sw$side$segment)=$half cross=1 from=$&start to=$&stop
      if crossing > last
        let last = crossing
      end
    end
  end
  let value = 1e12 * (last - start - $earliest)
  if value > $setup_ps
    set setup_ps = $&value
  end
end

* hold: CLK falls at 1 ns with the code latched, and the code steps delay later. The hold is
* the least delay at which no drive moves by a tenth of the supply, from before the earliest
* step on. Each search halves its window seven times, to 12 ps.
alter @vclk[pwl] = [ 0 $supply 1n $supply 1.05n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 ]
set hold_ps = -1e6
foreach edge 1 2
  set low = -0.25e-9
  set high = 1.25e-9
  repeat 7
    let value = ($low + $high) / 2
    set trial = $&value
    let value = 1e-9 + $trial
    set step_at = $&value
    let value = 1.05e-9 + $trial
    set step_end = $&value
    if $edge = 1
      alter @vdata[pwl] = [ 0 0 $step_at 0 $step_end $supply 5n $supply 6n $supply ]
    else
      alter @vdata[pwl] = [ 0 $supply $step_at $supply $step_end 0 5n 0 6n 0 ]
    end
    tran 10p 4n
    let moved = 0
    foreach side p n
      foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
        meas tran top max v(sw$side$segment) from=0.2n to=4n
        meas tran bottom min v(sw$side$segment) from=0.2n to=4n
        if top - bottom > moved
          let moved = top - bottom
        end
      end
    end
    if moved < 0.1 * $supply
      set high = $trial
    else
      set low = $trial
    end
  end
  let value = 1e12 * $high
  if value > $hold_ps
    set hold_ps = $&value
  end
end

let static_error_v = $static_error_v
let skew_ps = $skew_ps
let clock_to_output_ps = $clock_to_output_ps
let setup_ps = $setup_ps
let hold_ps = $hold_ps
print static_error_v skew_ps clock_to_output_ps setup_ps hold_ps
.endc

.end
