* Code nearest 5 MHz

.control
* Bisect the codes on the AC peak, because f0 rises with the code
setplot const
let low = 0
let high = 15
let f_low = 0
let f_high = 0
let mid = 0
let best = 0
while const.high - const.low > 1
  let const.mid = floor((const.low + const.high) / 2)
  alterparam code = $&const.mid
  reset
  ac dec 400 3e6 8.5e6

  * Refuse a step without a live bias, because a failed measure keeps the previous code's peak
  let ib_search = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
  if ib_search > 0.05
  else
    echo "search: refused code $&const.mid, its operating point has no live bias"
    quit
  end
  meas ac fpk max_at vdb(out)
  echo "search: code $&const.mid peaks at $&fpk Hz"
  if fpk < 5e6
    let const.low = const.mid
    let const.f_low = fpk
  else
    let const.high = const.mid
    let const.f_high = fpk
  end
end

* Measure an end code that the bisection did not reach
if const.f_low = 0
  alterparam code = 0
  reset
  ac dec 400 3e6 8.5e6
  meas ac fpk max_at vdb(out)
  let const.f_low = fpk
end
if const.f_high = 0
  alterparam code = 15
  reset
  ac dec 400 3e6 8.5e6
  meas ac fpk max_at vdb(out)
  let const.f_high = fpk
end

* Keep the nearer of the two neighbours
let const.best = const.high
if abs(ln(const.f_low / 5e6)) < abs(ln(const.f_high / 5e6))
  let const.best = const.low
end
alterparam code = $&const.best
reset
echo "code = $&const.best"
.endc
