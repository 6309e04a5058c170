kaglif lp output noise current
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac signal
idac dac_ref iin dc 0 ac 1

* 1 v per ampere of lp pin current, so output noise reads in a/rthz
hsense lp_noise 0 vmlp 1

.control
let inoise_na = 999
noise v(lp_noise) idac dec 20 1k 20meg 1
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
let inoise_na = onoise_total*1e9
echo "inoise_na = $&inoise_na"
* noise components, summed by cell in tools/noise_rank.tcl
print all > noise_contributions.txt
.endc
.end
