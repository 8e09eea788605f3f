* Elltune f0 drift
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
echo "nominal_code = 5"
save v(out) v(cm)
set tcorner = $temp
let vcorner = @vdd[dc]
set vcorner = "$&vcorner"

* Sweep codes 0, nominal and 15 at 27 C and 3.3 V, then at this run's temperature and supply
* Code 5 is the code nearest 5 MHz at the typical corner. reset restores the deck's temperature, so the
* temperature and supply are set again after it.
foreach pass 0 1
  if $pass = 0
    set case = ref
    set tnow = 27
    set vnow = 3.3
  else
    set case = run
    set tnow = $tcorner
    set vnow = $vcorner
  end
  foreach c 0 5 15
    alterparam code = $c
    reset
    option temp=$tnow
    alter vdd dc = $vnow
    ac dec 100 1e6 2e7
    wrdata drift_{$case}_{$c}.txt v(out) v(cm)
  end
end
.endc
.end
