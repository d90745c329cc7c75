* Transient that ngspice aborts: the exponential source drives node x past any usable timestep
V1 in 0 PWL(0 0 1n 0 1.1n 1 10n 1)
R1 in y 100
C0 y 0 1p
R2 in x 1k
C1 x 0 1p
B1 0 x I = 1e-12*exp(40*v(x))
.control
set num_threads = 1
tran 1p 20n 0 10p
meas tran m_up when v(y)=0.5 rise=1
meas tran m_end when v(y)=0.9 cross=last from=1n to=20n
meas tran m_q integ i(V1) from=0 to=20n
let up = m_up
let fin = m_end
let q = m_q
print up fin q
quit
.endc
.end
