* frame-match figures: FO4 inverter delay

.param edge=50p t_rise=1n t_fall=3n

.subckt inv in out vdd
xn out in 0 0 nfet w=0.42 l=0.15
xp out in vdd vdd pfet w=0.84 l=0.15 fingers=2
.ends inv

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 {t_rise} 0 {t_rise + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)

xdrive in a vdd inv
xdut a b vdd inv
xload1 b load1 vdd inv
xload2 b load2 vdd inv
xload3 b load3 vdd inv
xload4 b load4 vdd inv

.tran 1p 5n

.control
run
let half = 0.5*v(vdd)[0]
meas tran t_rise trig v(a) val=$&half fall=1 targ v(b) val=$&half rise=1
meas tran t_fall trig v(a) val=$&half rise=1 targ v(b) val=$&half fall=1
let t_inv = (t_rise + t_fall)/2*1e12
echo "t_inv_ps = $&t_inv"
.endc

.end
