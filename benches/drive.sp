* Drive: output slew of a cell driven by a copy of itself at a capacitive load
* ----------------------------------------------------------------------------
* drive.sp : output slew of a driver cell at one load
* ----------------------------------------------------------------------------
* corner.sp, point.sp (load) and stage.sp are written beside this deck by
* atvorn.char.index; stage.sp holds the one-input STAGE of the driver.
.include corner.sp
.include point.sp
.include stage.sp

VDD vdd 0 {vdd}
VIN in 0 PWL(0 0 50p 0 150p {vdd} 10n {vdd} 10.1n 0)

* ---- shaping stage at fanout of four, driver under test, load
XSHAPE in a vdd STAGE
XDUT   a y vdd STAGE
XSIDE1 a s1 vdd STAGE
XSIDE2 a s2 vdd STAGE
XSIDE3 a s3 vdd STAGE
CLOAD  y 0 {load}

.control
set num_threads = 1
tran 1p 20n 0 5p
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran m_rise trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
meas tran m_fall trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
let rise = m_rise
let fall = m_fall
print rise fall
quit
.endc
.end
