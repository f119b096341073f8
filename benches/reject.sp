risquad supply and reference rejection
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
let level = @vdd[dc]
alter iin acmag = 0

* code 1 is bandpass, code 0 lowpass
foreach code 1 0
  let s0 = level * $code
  alter vsel0 dc = $&s0

  * reference current to both outputs
  alter iref acmag = 1
  ac dec 50 10k 20meg
  let mag_p = mag(i(vout_p))
  let mag_n = mag(i(vout_n))
  wrdata iref_$code mag_p mag_n
  alter iref acmag = 0

  * supply to both outputs, in uA/V
  alter vdd acmag = 1
  ac dec 50 10k 20meg
  let mag_p = mag(i(vout_p)) * 1e6
  let mag_n = mag(i(vout_n)) * 1e6
  wrdata supply_$code mag_p mag_n
  alter vdd acmag = 0
end
.endc
