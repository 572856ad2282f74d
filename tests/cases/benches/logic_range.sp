* logic_range bench: with CLK held high every latch is transparent, so each switch pair follows the code

* One sweep of a code source decoded into the data pins. Codes 17 apart have equal
* nibbles, so the sixteen of them give every MSB nibble and every LSB nibble once.
vsupply vdd 0 {vdd}
vclock clk 0 {vdd}
vcode code 0 0
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
xrow d0 d1 d2 d3 d4 d5 d6 d7 clk
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ vdd 0 logic_row

.control
dc vcode 0 255 17

* Thermometer segment s is on when the MSB nibble is s + 1 or more, and segments 15 to 18 follow D3 to D0.
let supply = v(vdd)
let code = v(code)
let nibble = floor((code + 0.5) / 16)
let codes_checked = length(code)
let wrong_outputs = 0
let segment = 0
while segment < 19
  if segment < 15
    let on = nibble ge segment + 1
  else
    let on = floor((code + 0.5) / 2^(18 - segment)) - 2 * floor((code + 0.5) / 2^(19 - segment))
  end
  let wrong = (abs(v(swp$&segment) - on * supply) gt 0.1 * supply) + (abs(v(swn$&segment) - (1 - on) * supply) gt 0.1 * supply)
  let wrong_outputs = wrong_outputs + mean(wrong) * length(wrong)
  let segment = segment + 1
end
print codes_checked wrong_outputs
.endc

.end
