kaglif lp, bp and hp responses
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac signal
idac dac_ref iin dc 0 ac 1

.control
save i(vmlp) i(vmbp) i(vmhp)
ac dec 100 100k 1g
wrdata ac_response.dat i(vmlp) i(vmbp) i(vmhp)

let lp_db = db(i(vmlp))
let bp_db = db(i(vmbp))
let hp_db = db(i(vmhp))

* failing values stand until each measurement succeeds
let gain_1mhz_db = -99
let f3db_mhz = 0
let peak_db = 99
let f0_mhz = 0
let bp_f0_db = -99
let hp_f0_db = -99
meas ac gain_low find lp_db at=1e6
let gain_1mhz_db = gain_low
let lp_3db = gain_low - 3
meas ac f3db when lp_db=lp_3db fall=1
let f3db_mhz = f3db/1e6
meas ac peak max lp_db
let peak_db = peak - gain_low
* f0 is the geometric mean of the bp -3 db edges
meas ac bp_peak max bp_db
let bp_edge = bp_peak - 3
meas ac bp_low when bp_db=bp_edge rise=1
meas ac bp_high when bp_db=bp_edge fall=1
let f0 = sqrt(bp_low*bp_high)
let f0_mhz = f0/1e6
meas ac bp_at_f0 find bp_db at=f0
let bp_f0_db = bp_at_f0
meas ac hp_at_f0 find hp_db at=f0
let hp_f0_db = hp_at_f0

echo "gain_1mhz_db = $&gain_1mhz_db"
echo "f3db_mhz = $&f3db_mhz"
echo "peak_db = $&peak_db"
echo "f0_mhz = $&f0_mhz"
echo "bp_f0_db = $&bp_f0_db"
echo "hp_f0_db = $&hp_f0_db"
.endc
.end
