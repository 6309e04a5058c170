kaglif lp output offset current, one mismatch sample
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif
idac dac_ref iin dc 0 ac 1

.control
* taken after a short transient, because a failed operating point would fall back to one silently
let ilp_offset_ua = 999
tran 5n 2u
meas tran lp_current avg i(vmlp) from=1.5u to=2u
let ilp_offset_ua = lp_current*1e6
echo "ilp_offset_ua = $&ilp_offset_ua"

* the offset split by conveyor, the three parts adding up to it. u1 and u2 set the r1 current
* through the dc levels of a and c1, and u3's part is what its z+ output leaves over against
* its z- output into a
meas tran a_level avg v(iin) from=1.5u to=2u
meas tran c1_level avg v(xdut.xcore.c1) from=1.5u to=2u
meas tran vag_level avg v(vag) from=1.5u to=2u
let offset_u1_ua = (c1_level - a_level)/4100*1e6
let offset_u2_ua = (vag_level - c1_level)/4100*1e6
let offset_u3_ua = ilp_offset_ua - offset_u1_ua - offset_u2_ua
echo "offset_u1_ua = $&offset_u1_ua"
echo "offset_u2_ua = $&offset_u2_ua"
echo "offset_u3_ua = $&offset_u3_ua"

* the lp corner of the same sample, whose spread over the samples is that of the c1 and c2
* array and the conveyors
let sample_corner_mhz = 0
ac dec 100 1meg 100meg
let lp_db = db(i(vmlp))
meas ac gain_low find lp_db at=1e6
let lp_3db = gain_low - 3
meas ac f3db when lp_db=lp_3db fall=1
let sample_corner_mhz = f3db/1e6
echo "sample_corner_mhz = $&sample_corner_mhz"
.endc
.end
