caepa60 gain over temperature
* ----------------------------------------------------------------------------
* tempspread.sp  60.5 GHz gain at -40, 27 and 105 C
* ----------------------------------------------------------------------------
.include cells/amplifier.spice
.include cells/caepa60.spice
.include benches/fixture.inc

xdut  rfin rfout vcc vdd 0 iref det_p det_n sel selb cmp caepa60
xsup  vcc vdd iref 0 supplies
xpin  det_p det_n sel selb cmp vdd 0 pins

vrf   rfin  0 dc 0 ac 1 portnum 1 z0 50
vload rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
let gains = vector(3)
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 105
let k = 0
while k lt 3
  let tk = temps[k]
  option temp = $&tk
  sp lin 1 60.5e9 60.5e9
  let g = db(mag(s_2_1))
  let gains[k] = g
  if k = 0
    echo "gain_cold_db = $&g"
  end
  if k = 1
    echo "gain_room_db = $&g"
  end
  if k = 2
    echo "gain_hot_db = $&g"
  end
  let k = k + 1
end
let spread = vecmax(gains) - vecmin(gains)
echo "gain_spread_db = $&spread"
.endc
.end
