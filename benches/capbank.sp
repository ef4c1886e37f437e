capacitor bank admittance at 3 GHz
* A is driven, B is held at ac ground, so C and R come from the admittance seen at A.

.param code=0

vdd vdd 0 {vdd}
va a 0 dc 0 ac 1
vb b 0 0
xbank vdd 0 a b d0 d1 d2 d3 d4 d5 0 capbank

vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}

.control
set num_threads=1
save i(va)
foreach c 0 5 31 63
  alterparam code = $c
  reset
  ac lin 1 3e9 3e9
  let y = -i(va)
  let cpf = 1e12*imag(y)/(2*pi*3e9)
  let rohm = real(1/y)
  echo "bank_c{$c}_pf = $&cpf"
  echo "bank_r{$c}_ohm = $&rohm"
  destroy all
end
.endc

.end
