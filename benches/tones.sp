kaglif two-tone transient, 2 mhz passed and 100 mhz rejected
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp
.param tone=50u

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac signal
ipass dac_ref iin dc 0 sin(0 {tone} 2meg)
ireject dac_ref iin dc 0 sin(0 {tone} 100meg)

.control
save i(vmlp)
tran 0.2n 2u 0 0.2n

* fourier sums over two whole 2 mhz periods after 1 us of settling
let lp = i(vmlp)
let c2 = lp*cos(2*pi*2e6*time)
let s2 = lp*sin(2*pi*2e6*time)
let c100 = lp*cos(2*pi*100e6*time)
let s100 = lp*sin(2*pi*100e6*time)
let pass_db = -99
let reject_db = -99
meas tran ic2 integ c2 from=1u to=2u
meas tran is2 integ s2 from=1u to=2u
meas tran ic100 integ c100 from=1u to=2u
meas tran is100 integ s100 from=1u to=2u
let amplitude_pass = 2/1u*sqrt(ic2^2 + is2^2)
let amplitude_reject = 2/1u*sqrt(ic100^2 + is100^2)
let tone = 50e-6
let pass_db = 20*log10((amplitude_pass + 1e-15)/tone)
let reject_db = -20*log10((amplitude_reject + 1e-15)/tone)

echo "pass_db = $&pass_db"
echo "reject_db = $&reject_db"
.endc
.end
