* Elltune tuning codes
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(cm) v(vcm) v(in)

* Sweep every code
* The bias current is read from the operating point, so the post check can refuse a dead bias. A code without a
* live bias ends the sweep, because each further failed operating point costs minutes and the run is void anyway.
* The pin sources' gains are altered in place, which spares a netlist parse (about 1.3 s) at each code.
setplot const
let i = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
while const.i < 16
  let const.b0 = const.i - 2*floor(const.i/2)
  let const.b1 = floor(const.i/2) - 2*floor(const.i/4)
  let const.b2 = floor(const.i/4) - 2*floor(const.i/8)
  let const.b3 = floor(const.i/8)
  alter ed0 gain = $&const.b0
  alter ed1 gain = $&const.b1
  alter ed2 gain = $&const.b2
  alter ed3 gain = $&const.b3
  op
  let ibu = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
  set n = $&const.i
  echo "ib_code{$n}_ua = $&ibu"
  if ibu > 0.05
    ac dec 60 8e5 3e7
    wrdata codes_{$n}.txt v(out) v(cm) v(vcm) v(in)
    let const.i = const.i + 1
  else
    echo "codes: no live bias at code $n, sweep stopped"
    let const.i = 16
  end
end
.endc
.end
