* Unit load: input capacitance of INV_X1 driven by a copy of itself, loaded by four
* ----------------------------------------------------------------------------
* unit_load.sp : input capacitance of INV_X1 in a fanout-of-four chain
* ----------------------------------------------------------------------------
* The corner header (corner.sp) and the one-input STAGE of INV_X1 (stage.sp)
* are written beside this deck by atvorn.char.index.
.include corner.sp
.include stage.sp

VDD vdd 0 {vdd}
VIN in 0 PWL(0 0 50p 0 150p {vdd} 10n {vdd} 10.1n 0)

* ---- shaping stage, sensed pin, four loads
XSHAPE in a vdd STAGE
VSENSE a b 0
XDUT   b y vdd STAGE
XLOAD1 y l1 vdd STAGE
XLOAD2 y l2 vdd STAGE
XLOAD3 y l3 vdd STAGE
XLOAD4 y l4 vdd STAGE

.control
set num_threads = 1
tran 1p 20n 0 5p
let swing = v(vdd)[0]
meas tran m_falling integ i(VSENSE) from=0 to=10n
meas tran m_rising integ i(VSENSE) from=10n to=20n
let rising = m_rising / swing
let falling = -m_falling / swing
print rising falling
quit
.endc
.end
