* Elltune output noise
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0 ac 1

.control
save v(out) v(cm)

* Find the code nearest 5 MHz
let best = 0
let err = 1e9
let i = 0
while i < 16
  alterparam code = $&const.i
  reset
  ac dec 100 3.5e6 7e6
  meas ac fpk max_at vdb(out)
  let e = abs(ln(fpk/5e6))
  if e < const.err
    let const.err = e
    let const.best = const.i
  end
  let const.i = const.i + 1
end
alterparam code = $&const.best
reset
echo "code = $&const.best"

* Integrate the output noise from 0.5 to 10 MHz
noise v(out,cm) vsig dec 100 0.5meg 10meg
let noise_uv = 1e6*onoise_total
echo "noise_uvrms = $&noise_uv"
.endc
.end
