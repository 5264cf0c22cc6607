kit x1 inverter output resistance
* ============================================================================
* driver_resistance.sp        output resistance of the kit's INVx1
* ============================================================================
* The loop bench feeds logic outputs through this resistance. It is the
* delay slope of INVx1_ASAP7_75t_R between 1 fF and 6 fF loads.

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 20p 10p 10p 200p 400p)
Xdrive 0 vdd in a BUFx4_ASAP7_75t_R
Xlight 0 vdd a y1 INVx1_ASAP7_75t_R
Xheavy 0 vdd a y2 INVx1_ASAP7_75t_R
Clight y1 0 1f
Cheavy y2 0 6f

.option method=trap
.control
set num_threads=1
tran 0.2p 400p 0 0.2p
let half = v(vdd)[0]/2
meas tran fall1 trig v(a) val=$&half rise=1 targ v(y1) val=$&half fall=1
meas tran fall2 trig v(a) val=$&half rise=1 targ v(y2) val=$&half fall=1
meas tran rise1 trig v(a) val=$&half fall=1 targ v(y1) val=$&half rise=1
meas tran rise2 trig v(a) val=$&half fall=1 targ v(y2) val=$&half rise=1
let pulldown = (fall2-fall1)/(0.69*5e-15)
let pullup = (rise2-rise1)/(0.69*5e-15)
let driver_ohm = (pulldown+pullup)/2
echo "pulldown_ohm = $&pulldown"
echo "pullup_ohm = $&pullup"
echo "driver_ohm = $&driver_ohm"
.endc
.end
