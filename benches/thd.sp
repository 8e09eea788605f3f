* Elltune distortion at 5 MHz
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vsig src cm dc 0 ac 1 sin(0 10m 5meg 20u)

* Force 1 ns steps in the measuring window only
Vtick tick 0 pwl(0 0 24u 0 24.0005u 1m 24.001u 0 r=24u)
Rtick tick 0 1k

.control
set wr_singlescale
set wr_vecnames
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

* Power up, let the bias settle, then 20 mVpp at 5 MHz
tran 1n 28u 24u 20n
wrdata thd.txt v(out) v(cm)
.endc
.end
