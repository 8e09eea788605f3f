* Elltune tuning range ends
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(cm)

* Sweep codes 0 and 15 only
* The mismatch rows judge one end of the range each, so the other 14 codes are left out.
* The bias is read from the AC run's operating point, and a code without a live bias ends the sweep, as in the
* codes bench.
let alive = 1
foreach c 0 15
  if alive > 0
    alterparam code = $c
    reset
    ac dec 60 8e5 3e7
    let ibu = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
    echo "ib_code{$c}_ua = $&ibu"
    if ibu > 0.05
      wrdata edge_{$c}.txt v(out) v(cm)
    else
      echo "edge: no live bias at code $c, sweep stopped"
      let alive = 0
    end
  end
end
.endc
.end
