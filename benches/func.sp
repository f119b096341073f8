risquad function of every select code
.param sel0_level=0 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
let level = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7 8
  * set the pins, case 8 being EN low on the bandstop code
  let s0 = level * ($code % 2)
  let s1 = level * (floor($code / 2) % 2)
  let s2 = level * (floor($code / 4) % 2)
  let e = level
  if $code = 8
    let s0 = level
    let s1 = level
    let s2 = 0
    let e = 0
  end
  alter vsel0 dc = $&s0
  alter vsel1 dc = $&s1
  alter vsel2 dc = $&s2
  alter ven dc = $&e
  ac dec 100 1k 100meg
  let mag_p = mag(i(vout_p))
  let ph_p = cph(i(vout_p))
  let mag_n = mag(i(vout_n))
  let ph_n = cph(i(vout_n))
  wrdata case$code mag_p ph_p mag_n ph_n
end
.endc
