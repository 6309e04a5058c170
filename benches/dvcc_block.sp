dvcc alone, x loop and input noise into 2.05 kohm
.include ../spice/bias.sp

* the conveyor has a supply of its own, so its current reads apart from the bias block
vdd vdd 0 {vdd}
vdd_dvcc vdd_dvcc 0 {vdd}
xbias vdd 0 ib ib_spare2 ib_spare3 ib_spare4 it_spare1 it it_spare3 vref bias
xspare_it1 it_spare1 it_spare1 0 0 sg13_hv_nmos w=8u l=1u ng=4 as=2.88p ad=1.52p ps=18.88u pd=9.52u
xspare_it3 it_spare3 it_spare3 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xspare2 ib_spare2 ib_spare2 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xspare3 ib_spare3 ib_spare3 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xspare4 ib_spare4 ib_spare4 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* inputs at the analog ground, which this testbench takes from a bench source
vag vag 0 {0.4*vdd}
vy1 y1 0 dc {0.4*vdd} ac 1
vy2 y2 0 {0.4*vdd}
xd y1 y2 vag x xs zp1 zp2 zn ib it vdd_dvcc 0 dvcc
vbreak x xs dc 0 ac 0
rx x vag 2.05k noisy=0
cw_x x 0 20f
vz1 zp1 vag 0
vz2 zp2 vag 0
vz3 zn vag 0

.control
let supply_ua = 999

* inputs and the analog ground at the bias block's vref, which the buffer follows in the filter
op
let vref_v = v(vref)
alter vag dc = $&vref_v
alter vy1 dc = $&vref_v
alter vy2 dc = $&vref_v
op
let supply_ua = -i(vdd_dvcc)*1e6
echo "dvcc_supply_ua = $&supply_ua"

* input noise with the loop closed
noise v(x, vag) vy1 dec 20 1e5 1e8 1
* the spectrum is the plot before the integrated noise, whatever the plots before it
setplot previous
let noise_1mhz_nv = inoise_spectrum[20]*1e9
let noise_10mhz_nv = inoise_spectrum[40]*1e9
echo "dvcc_noise_1mhz_nv = $&noise_1mhz_nv"
echo "dvcc_noise_10mhz_nv = $&noise_10mhz_nv"

* x loop broken at xs
alter vy1 ac=0
alter vbreak ac=1
ac dec 40 1k 5g
let gain_db = db(-v(x)/v(xs))
let phase = 180/pi*cph(-v(x)/v(xs))
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 - abs(phase_at_ugf)
echo "dvcc_ugf_mhz = $&ugf_mhz"
echo "dvcc_pm_deg = $&pm_deg"
.endc
.end
