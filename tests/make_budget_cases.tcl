# writes the cases of the detector budget tests into tests/cases
#
# usage: tclsh tests/make_budget_cases.tcl

source [file join [file dirname [info script]] case_writer.tcl]
set cases [file join [file dirname [info script]] cases]

# det and rep from a shift run: rep at 0.1 V, det 2 mV above it at rest, 80 mV above from 60.5 to 160.5 ns and 30 mV
# above after 160.5 ns, with a 1 mV ripple at 480 MHz that the 30 ns windows average out
set rows {}
for {set i 0} {$i <= 2600} {incr i} {
    set t [expr {$i * 100e-12}]
    if {$t < 60.5e-9} {
        set above 2e-3
    } elseif {$t < 160.5e-9} {
        set above 80e-3
    } else {
        set above 30e-3
    }
    set ripple [expr {0.5e-3 * sin(2 * 3.14159265358979 * 480e6 * $t)}]
    lappend rows [format "%.6e %.7e %.7e" $t [expr {0.1 + $above + $ripple}] 0.1]
}
write_case [file join $cases budget_shift.txt] "time v(det) v(rep)" $rows

lset rows 1000 [string map {e- x-} [lindex $rows 1000]]
write_case [file join $cases budget_shift_garbled.txt] "time v(det) v(rep)" $rows

# rows of a budget: nominal and two devices whose shifts give 3, 0, 4 mV and -4, 0, -3 mV
set header "* rows of a budget run"
write_case [file join $cases budget_rows.txt] $header {
    "budget nominal 0.001 0.100 0.030"
    "budget xrect.xm12 0.004 0.100 0.034"
    "budget xrect.xm13 -0.003 0.100 0.027"
}
write_case [file join $cases budget_rows_swapped.txt] $header {
    "budget xrect.xm13 -0.003 0.100 0.027"
    "budget nominal 0.001 0.100 0.030"
    "budget xrect.xm12 0.004 0.100 0.034"
}
write_case [file join $cases budget_rows_no_nominal.txt] $header {
    "budget xrect.xm12 0.004 0.100 0.034"
    "budget xrect.xm13 -0.003 0.100 0.027"
}
write_case [file join $cases budget_rows_garbled.txt] $header {
    "budget nominal 0.001 0.100 0.030"
    "budget xrect.xm12 0.004 nan 0.034"
    "budget xrect.xm13 -0.003 0.100 0.027"
}
write_case [file join $cases budget_rows_short.txt] $header {
    "budget nominal 0.001 0.100 0.030"
    "budget xrect.xm12 0.004 0.100"
}
write_case [file join $cases budget_rows_twice.txt] $header {
    "budget nominal 0.001 0.100 0.030"
    "budget xrect.xm12 0.004 0.100 0.034"
    "budget xrect.xm12 0.004 0.100 0.034"
}

# a kit subckt whose threshold mismatch scales with sqrt(l w mult), one whose term scales with w alone, and the
# global value of the first
write_case [file join $cases budget_models.spice] "* models" {
    ".subckt sky130_fd_pr__pfet_01v8 d g s b mult=1"
    ".param l = 1 w = 1 nf = 1"
    "msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w} nf = {nf}"
    "+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8*1.01+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
    ".ends sky130_fd_pr__pfet_01v8"
    ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1"
    "msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}"
    "+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult)}"
    ".ends sky130_fd_pr__nfet_01v8"
}
write_case [file join $cases budget_global.spice] "* global" {
    ".param"
    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT"
    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT"
    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = x1.089e-02 ;  Pmos LowVt VT"
}

# a netlist block with two MOSFETs, one of them on two lines, and a resistor
write_case [file join $cases budget_block.spice] "* block" {
    ".subckt cell vdd vss in out"
    "XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 mult=1 m=1"
    "XM2 out bias vdd vdd sky130_fd_pr__pfet_01v8 L=0.15"
    "+ W=40 nf=4 mult=1 m=1"
    "XR1 out vss vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1"
    ".ends"
}
