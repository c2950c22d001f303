# ------------------------------------------------------------------------------
# power_grid.tcl  macro LEF read into a power grid
# ------------------------------------------------------------------------------
# Run by integrate/bench.py in its run folder, which holds top.v.

set kit    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set cell   $::env(INTEGRATE_CELL)
set power  $::env(INTEGRATE_POWER)
set ground $::env(INTEGRATE_GROUND)

# ------------------------------------------------------------------------------
# libraries and design
# ------------------------------------------------------------------------------

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_lef $::env(INTEGRATE_LEF)
read_verilog top.v
link_design integrate_top

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------

initialize_floorplan -site unithd \
    -die_area  {0 0 320 280} \
    -core_area {10 10 310 270}
place_inst -name detector -location {60 70} -status FIRM

# ------------------------------------------------------------------------------
# supply nets
# ------------------------------------------------------------------------------

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VPWR -inst_pattern {^detector$} -pin_pattern "^${power}\$" -power
add_global_connection -net VGND -inst_pattern {^detector$} -pin_pattern "^${ground}\$" -ground
global_connect

# ------------------------------------------------------------------------------
# power grid
# ------------------------------------------------------------------------------
# The core stripes run out to the die edge, where pdngen makes them the nets'
# pins. check_power_grid needs those pins as its terminals.

proc grid {macro} {
    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name core -voltage_domains CORE
    add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.14 -offset 13.57 -extend_to_boundary
    add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 27.2  -offset 13.6  -extend_to_boundary
    add_pdn_connect -grid core -layers {met4 met5}
    if {!$macro} {
        return
    }

    define_pdn_grid -name macro -macro -instances detector -voltage_domains CORE
    add_pdn_connect -grid macro -layers {met1 met4}
    add_pdn_connect -grid macro -layers {met4 met5}
}

# A supply pin wholly under obstruction stops pdngen with PDN-0006. The grid
# is then rebuilt without the macro grid, so that the power check still runs
# and counts the macro's pins left unconnected.
grid 1
if {[catch {pdngen} message]} {
    puts "integrate: pdngen failed $message"
    pdngen -reset
    grid 0
    pdngen
}

# ------------------------------------------------------------------------------
# connectivity
# ------------------------------------------------------------------------------
# check_power_grid raises PSM-0069 on a net with unconnected shapes, which
# would end the run before the other net is checked. Each check is caught and
# its outcome printed for integrate/bench.py to read.

foreach net {VPWR VGND} {
    puts "integrate: check $net"
    if {[catch {check_power_grid -net $net} message]} {
        puts "integrate: $net failed $message"
    } else {
        puts "integrate: $net passed"
    }
}
puts "integrate: done"
