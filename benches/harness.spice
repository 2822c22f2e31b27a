* coil and load shared by the rectifier testbenches

* floating coil of amplitude v(amplitude) volts peak, 25 ohm a leg
.subckt coil amplitude rf_p rf_n
bcoil drive_p drive_n v = v(amplitude) * sin(2 * pi * 13.56meg * time)
rleg_p drive_p sense_p 25
rleg_n drive_n sense_n 25
vsense_p sense_p rf_p 0
vsense_n sense_n rf_n 0
* the coil floats; this only gives the solver a DC path
rfloat drive_n 0 100meg
.ends

* LDO input seen by the rectifier
.subckt load vout
vsense vout node 0
rload node 0 1k
cload node 0 400p
.ends

* test pin driven through 1 kohm, high from rise to fall, 1 ns edges
.subckt pin_driver pin rise=1 fall=2
vdrive drive 0 pwl(0 0 {rise} 0 {rise + 1n} 1.8 {fall} 1.8 {fall + 1n} 0)
rdrive drive pin 1k
.ends
