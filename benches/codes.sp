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
* The bias current is read from the AC run's operating point, so the post check can refuse a dead bias. Every
* analysis searches its operating point again from gmin stepping, so a separate op would double the run time.
* A code without a live bias ends the sweep, because each further failed operating point costs minutes and the run
* is void anyway. Each code starts from a fresh parse, so its search does not depend on the codes before it.
let i = 0
while i < 16
  alterparam code = $&const.i
  reset
  ac dec 60 8e5 3e7
  let ibu = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
  set n = $&const.i
  echo "ib_code{$n}_ua = $&ibu"
  if ibu > 0.05
    wrdata codes_{$n}.txt v(out) v(cm) v(vcm) v(in)
    let const.i = const.i + 1
  else
    echo "codes: no live bias at code $n, sweep stopped"
    let const.i = 16
  end
end
.endc
.end
