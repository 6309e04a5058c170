set root [pwd]
source [file join $root tools model_fit.tcl]
namespace import model_fit::*

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} { error "$name is not set" }
}
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set osdi [file join $root build model dvcc.osdi]
if {![file exists $osdi]} { error "$osdi is missing, `make model` builds it" }

# the band that decides the corner, a tenth to three times f0
set band_low 1e6
set band_high 60e6
set nominal_gain 0.5
set x_load 2050.0

# ngspice start-up with the conveyor model
write_text [file join $run_dir .spiceinit] [spiceinit $header $osdi]

# one ac run for each drive, each source back at zero after it
proc ac_run {source name vectors} {
    return "alter $source ac=1\nac dec 20 100k 1g\nwrdata $name.dat $vectors\nalter $source ac=0\n"
}
set y1_vectors {v(x) i(vmx) i(vz1) i(vz2) i(vzn) i(vy1)}
set x_vectors {v(x) i(vmx) i(vz1) i(vz2) i(vzn)}
set ac_runs [ac_run vy1 y1 $y1_vectors][ac_run vy2 y2 {v(x) i(vmx) i(vz1) i(vz2) i(vzn) i(vy2)}]
append ac_runs [ac_run vref ref {v(x) i(vy1) i(vy2)}] [ac_run ix x $x_vectors]
foreach {source port} {vz1 zp1 vz2 zp2 vzn zn} { append ac_runs [ac_run $source $port "i($source)"] }

# the x branch and the z- copy at about 100 ua out of x and into it
append ac_runs "\n"
foreach {side level} {high 0.2 low -0.2} {
    append ac_runs "alter vy1 dc=$level\nop\nlet ix_${side}_a = i(vmx)\necho \"ix_${side}_a = \$&ix_${side}_a\"\n"
    append ac_runs [ac_run vy1 y1_$side $y1_vectors] [ac_run ix x_$side $x_vectors]
}
append ac_runs "alter vy1 dc=0\n"

# conveyor alone, biased from the bias block, x into the filter's 2.05 kohm, z at the
# analog ground, and every port driven in its own ac run
set vdd $env(SIGNOFF_VDD)
set analog_ground [expr {0.4 * $vdd}]
set characterisation [string map [list @header $header @netlist $netlist @x_load $x_load @ac_runs $ac_runs \
    @low [expr {-$analog_ground}] @high [expr {$vdd - $analog_ground}]] {dvcc characterisation
.include @header
.include @netlist

vdd vdd 0 {vdd}
vdd_dvcc vdd_dvcc 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 it1 it2 it3 vref bias
vmib ib1 ib 0
vmit it2 it 0
xload_it1 it1 it1 0 0 sg13_hv_nmos w=8u l=1u ng=4 as=2.88p ad=1.52p ps=18.88u pd=9.52u
xload_it3 it3 it3 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload4 ib4 ib4 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

vag vag 0 {0.4*vdd}
vy1 y1 vag dc 0 ac 0
vy2 y2 vag dc 0 ac 0
vref ref vag dc 0 ac 0
xd y1 y2 ref x xs zp1 zp2 zn ib it vdd_dvcc 0 dvcc
vsense x xs 0
vmx x x_load 0
rx x_load vag @x_load noisy=0
ix 0 x dc 0 ac 0
vz1 zp1 vag dc 0 ac 0
vz2 zp2 vag dc 0 ac 0
vzn zn vag dc 0 ac 0

.control
op
let supply_a = -i(vdd_dvcc)
let ib_v = v(ib)
let ib_a = i(vmib)
echo "supply_a = $&supply_a"
echo "ib_v = $&ib_v"
echo "ib_a = $&ib_a"

@ac_runs
* the copies' curvature, to 250 ua in x
dc vy1 -0.5 0.5 0.02
wrdata copy.dat i(vmx) i(vz1) i(vzn)

* z+ headroom, the pin swept from rail to rail with 100 ua out of x and into it
alter vy1 dc=0.2
dc vz1 @low @high 0.02
wrdata headroom_out.dat i(vmx) i(vz1)
alter vy1 dc=-0.2
dc vz1 @low @high 0.02
wrdata headroom_in.dat i(vmx) i(vz1)
.endc
.end
}]
set log [simulate $run_dir characterisation $characterisation]
set supply [figure $log supply_a]
set ib_voltage [figure $log ib_v]
set ib_current [figure $log ib_a]

# port relations
set runs {}
foreach {run vectors} {
    y1 {vx ix iz1 iz2 izn iy} y2 {vx ix iz1 iz2 izn iy} ref {vx iy1 iy2} x {vx ix iz1 iz2 izn}
    zp1 {i} zp2 {i} zn {i}
} {
    dict set runs $run [read_ac [file join $run_dir $run.dat] $vectors]
}
set matrix [conveyor $runs $band_low $band_high]
dict for {name value} $matrix { set $name $value }

# the x loop and the z- mirror pole against the x current
foreach side {low high} {
    set level [at_level [read_ac [file join $run_dir y1_$side.dat] {vx ix iz1 iz2 izn iy}] \
        [read_ac [file join $run_dir x_$side.dat] {vx ix iz1 iz2 izn}] $c_x $c_pair1 $band_low $band_high]
    set l_x_$side [dict get $level l_x]
    set tau_n_$side [dict get $level tau_alpha_n]
    set current_$side [figure $log ix_${side}_a]
}

# both speeds are rates, 1 / l_x and 1 / tau. a rise that would reach zero within 1 ma
# has no place in the model, so it is written down and left out
set notes {}
foreach {first second zero low high} [list g1_x g2_x $l_x $l_x_low $l_x_high h1_n h2_n $tau_alpha_n $tau_n_low $tau_n_high] {
    if {[catch {
        level_rise [expr {1.0 / $zero}] $current_low [expr {1.0 / $low}] $current_high [expr {1.0 / $high}] 1e-3
    } terms]} {
        lappend notes "$first, $second: $terms, so both are left at 0"
        set terms {0.0 0.0}
    }
    lassign $terms $first $second
}

# copy curvature from the dc sweep
set sweep [read_sweep [file join $run_dir copy.dat] {ix iz1 izn}]
lassign [curvature [dict get $sweep ix] [dict get $sweep iz1]] slope_p k2_p k3_p
set sink {}
foreach current [dict get $sweep izn] { lappend sink [expr {-$current}] }
lassign [curvature [dict get $sweep ix] $sink] slope_n k2_n k3_n

# the dc slopes and the ac gains are two measurements of one copy
foreach {slope gain} [list $slope_p $alpha_p1 $slope_n $alpha_n] {
    if {abs($slope / $gain - 1) > 0.02} { error "the dc copy gain $slope and the ac gain $gain disagree" }
}

# z+ headroom: the gain of the copy at each pin level, against its small-signal gain
set out [read_sweep [file join $run_dir headroom_out.dat] {ix iz1}]
set in [read_sweep [file join $run_dir headroom_in.dat] {ix iz1}]
set levels {}
set gains {}
set level [expr {-$analog_ground}]
foreach ix_out [dict get $out ix] iz_out [dict get $out iz1] ix_in [dict get $in ix] iz_in [dict get $in iz1] {
    lappend levels [expr {$level + $analog_ground}]
    lappend gains [expr {($iz_out - $iz_in) / ($ix_out - $ix_in) / $alpha_p1}]
    set level [expr {$level + 0.02}]
}
lassign [headroom $levels $gains $vdd] v_sat_n v_sat_p v_knee

# a phase lead has no place in a one-pole term, so it is written down and left out
foreach name {tau_beta1 tau_beta2 tau_alpha_p1 tau_alpha_p2 tau_alpha_n} {
    set fitted($name) [set $name]
    if {[set $name] < 0} {
        lappend notes "$name: phase lead of [format %.3g [expr {-[set $name] * 1e12}]] ps, modelled as no pole"
        set $name 0.0
    }
}
set r_ib [expr {$ib_voltage / $ib_current}]

set parameters {
    beta1 1 beta2 1 tau_beta1 s tau_beta2 s
    r_x Ohm l_x H c_x F g1_x 1/A g2_x 1/A^2 h1_n 1/A h2_n 1/A^2
    alpha_p1 1 alpha_p2 1 alpha_n 1 tau_alpha_p1 s tau_alpha_p2 s tau_alpha_n s
    k2_p 1/A k3_p 1/A^2 k2_n 1/A k3_n 1/A^2 v_sat_n V v_sat_p V v_knee V
    c_y1 F c_y2 F c_pair1 F c_pair2 F c_zp1 F c_zp2 F c_zn F g_zp1 S g_zp2 S g_zn S
    r_ib Ohm i_supply A
}
set i_supply $supply
foreach {name unit} $parameters {
    if {[string match c_* $name] || [string match g_* $name] || $name in {l_x r_x}} {
        if {[set $name] < 0} { error "$name came out negative ([set $name] $unit)" }
    }
}
set table "# conveyor matrix at $env(SIGNOFF_CORNER), $vdd V, $env(SIGNOFF_TEMP) C, fitted by benches/model.tcl from the dvcc of $netlist\n"
foreach {name unit} $parameters {
    append table [format "%-14s %-14.6g %s\n" $name [set $name] $unit]
}
foreach note $notes { append table "# $note\n" }
write_text [file join $run_dir model_parameters.txt] $table

# the filter with the transistor conveyors, with the fitted model in their place, and
# with a static model (no pole and no l_x), each with the same passives, dac network
# and loads
proc model_card {name overrides} {
    global parameters
    set card ".model $name dvcc"
    foreach {parameter unit} $parameters {
        set value [expr {[dict exists $overrides $parameter] ? [dict get $overrides $parameter] : [uplevel #0 set $parameter]}]
        append card " $parameter=[format %.9g $value]"
    }
    return $card
}
set core [read_text [file join $root spice kaglif_core.sp]]
set top [read_text [file join $root spice kaglif.sp]]
set swapped_core [regsub -all -line {(^x\S+ .* )dvcc(_summer)?$} $core {\1dvcc_matrix}]
if {[regexp -all -line {dvcc_matrix$} $swapped_core] != 3} { error "kaglif_core does not hold three dvcc instances" }
set swapped_core [regsub -all {\mkaglif_core\M} $swapped_core kaglif_core_matrix]
set swapped_top [regsub -all {\mkaglif_core\M} $top kaglif_core_matrix]
set static {tau_beta1 0 tau_beta2 0 tau_alpha_p1 0 tau_alpha_p2 0 tau_alpha_n 0 l_x 0}
foreach {variant overrides} [list model {} static $static] {
    set cells ".subckt dvcc_matrix y1 y2 ref x xs zp1 zp2 zn ib it vdd vss\n"
    append cells "ndvcc y1 y2 ref x xs zp1 zp2 zn ib it vdd vss dvcc_fit\n"
    append cells [model_card dvcc_fit $overrides] "\n.ends dvcc_matrix\n" $swapped_core \n $swapped_top
    write_text [file join $run_dir kaglif_$variant.sp] $cells
}

set filter {kaglif lp corner
.include @header
.include @netlist
@cells
.include @benches/fixture.sp
.include @benches/wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif
idac dac_ref iin dc 0 ac 1

.control
save i(vmlp)
ac dec 100 100k 1g
let lp_db = db(i(vmlp))
meas ac gain_low find lp_db at=1e6
let lp_3db = gain_low - 3
meas ac f3db when lp_db=lp_3db fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
wrdata lp.dat i(vmlp)
.endc
.end
}
set transistor_cells ".include [file join $root spice kaglif_core.sp]\n.include [file join $root spice kaglif.sp]"
foreach variant {transistor model static} {
    set cells [expr {$variant eq "transistor" ? $transistor_cells : ".include kaglif_$variant.sp"}]
    set log [simulate $run_dir filter_$variant [string map [list @header $header @netlist $netlist @cells $cells \
        @benches [file join $root benches]] $filter]]
    set corner($variant) [figure $log f3db_mhz]
    file rename -force [file join $run_dir lp.dat] [file join $run_dir lp_$variant.dat]
}

# figures
puts "corner_error_pct = [format %.3f [corner_error $corner(model) $corner(transistor)]]"
puts "transistor_corner_mhz = [format %.4f $corner(transistor)]"
puts "model_corner_mhz = [format %.4f $corner(model)]"
puts "static_corner_mhz = [format %.4f $corner(static)]"
puts "static_corner_error_pct = [format %.3f [corner_error $corner(static) $corner(transistor)]]"
puts "x_pole_mhz = [format %.2f [expr {$x_load / (2 * $model_fit::pi * $l_x) / 1e6}]]"
puts "tracking_error_pct = [format %.3f [tracking_error [list $alpha_p1 $alpha_p2 $alpha_n] $nominal_gain]]"
foreach name {beta1 beta2 alpha_p1 alpha_p2 alpha_n} {
    puts "$name = [format %.5f [set $name]]"
}
foreach name {tau_beta1 tau_beta2 tau_alpha_p1 tau_alpha_p2 tau_alpha_n} {
    puts "${name}_ps = [format %.2f [expr {$fitted($name) * 1e12}]]"
}
puts "r_x_ohm = [format %.3f $r_x]"
puts "l_x_uh = [format %.4f [expr {$l_x * 1e6}]]"
foreach name {c_x c_y1 c_y2 c_pair1 c_pair2 c_zp1 c_zp2 c_zn} {
    puts "${name}_ff = [format %.2f [expr {[set $name] * 1e15}]]"
}
foreach name {g_zp1 g_zp2 g_zn} {
    puts "${name}_ns = [format %.2f [expr {[set $name] * 1e9}]]"
}
foreach name {k2_p k2_n g1_x h1_n} {
    puts "${name}_per_ma = [format %.5f [expr {[set $name] * 1e-3}]]"
}
foreach name {k3_p k3_n g2_x h2_n} {
    puts "${name}_per_ma2 = [format %.5f [expr {[set $name] * 1e-6}]]"
}
foreach name {v_sat_n v_sat_p v_knee} {
    puts "${name}_v = [format %.4f [set $name]]"
}
puts "supply_ua = [format %.2f [expr {$supply * 1e6}]]"
