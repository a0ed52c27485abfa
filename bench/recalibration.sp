* Re-calibration of the retention LDO after a reset

.include ../netlist/ldo_top.sp
.include ../netlist/ldo_logic.sp
.include ldo_load.sp

.param vdd=1.8
.param tclk=30.517578u
.param istartup=50u

* reset edges, each just after a clock rising edge
* The first calibration settles by about 545 us at the slowest corner and load, so RST_N falls at
* 611 us. It stays low for 305 us, which lets VOUT reach the follower's off level at 1 uA.
.param trelease={2*tclk + 0.3u}
.param treset={20*tclk + 0.3u}
.param trecal={30*tclk + 0.3u}

* supply: 50 us ramp
vin VIN 0 pwl(0 0 50u {vdd})

* reference through its output impedance
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p

* 32.768 kHz clock, 100 ns edges
vclk CLK0 0 pulse(0 {vdd} 0 100n 100n {tclk/2 - 100n} {tclk})
rclk CLK0 CLK 1k

* reset: released, asserted again after DONE, released again
vrst RST0 0 pwl(0 0 {trelease} 0 {trelease + 100n} {vdd} {treset} {vdd} {treset + 100n} 0 {trecal} 0 {trecal + 100n} {vdd})
rrst RST0 RST_N 1k

* load held at istartup
iload 0 IREF {istartup}
xload VOUT 0 IREF ldo_load

xdut VIN 0 VREF VOUT CAL PRESET CMP T0 T1 T2 T3 T4 T5 BOD ldo_top

xlogic VIN 0 CLK RST_N CMP T0 T1 T2 T3 T4 T5 CAL PRESET DONE ldo_logic

.control
save v(VIN) v(VOUT) v(RST_N) v(CAL) v(DONE) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(xlogic.unknown)
tran 100n 1450u

* write the waveforms for the measuring script
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata recalibration.txt v(VIN) v(VOUT) v(RST_N) v(CAL) v(DONE) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(xlogic.unknown)
echo "waveforms written: recalibration.txt"
.endc
