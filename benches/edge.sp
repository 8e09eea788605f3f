* Elltune tuning range ends
.include spice/elltune.spice
.include benches/fixture.inc
.include benches/bias_guess.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(cm)

* Sweep codes 0 and 15 only
* The mismatch rows judge one end of the range each, so the other 14 codes are left out.
foreach c 0 15
  alterparam code = $c
  reset
  op
  let ibu = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
  echo "ib_code{$c}_ua = $&ibu"
  ac dec 60 8e5 3e7
  wrdata edge_{$c}.txt v(out) v(cm)
end
.endc
.end
