pad: the pad's protection diodes on one pin, capacitance at f0 and leakage at 27 and 105 C

.include bench/crystal.spice

* One pad's diodes from the package model, the pin held at the drain DC (0.65 V) with an AC
* probe, and their own supply.
vpad vpad 0 {vdd}
vpin pin 0 dc 0.65 ac 1
xdn vpad pin 0 diodevss_2kv
xdp vpad pin 0 diodevdd_2kv

.control
foreach celsius 27 105
  set temp = $celsius
  op
  let leak_pa = -i(vpin)*1e12
  echo "leak_{$celsius}c_pa = $&leak_pa"
  ac lin 1 12e6 12e6
  let cap12_ff = imag(-i(vpin))/(2*3.141592653589793*12e6)*1e15
  echo "cap12_{$celsius}c_ff = $&cap12_ff"
  ac lin 1 32e6 32e6
  let cap32_ff = imag(-i(vpin))/(2*3.141592653589793*32e6)*1e15
  echo "cap32_{$celsius}c_ff = $&cap32_ff"
end
.endc
.end
