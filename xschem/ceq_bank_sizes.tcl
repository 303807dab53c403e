# Numbers of the C_eq bank, read by the schematic writer and by the layout script

set cmin_ff 1278.0
set ratio 1.065
set cells 31
set area_ff 1.5
set edge_ff 0.04
set switch_um 1.5

# The drawn bank adds about 170 fF at code 0 (off cells' bottom plates and the SRC strap),
# so the fixed capacitor is drawn 150 fF short of C_min.
set wiring_ff 150.0

# Side of a square cap_cmim in um, to 10 nm, from C = area_ff s^2 + 4 edge_ff s
proc side {cap_ff} {
    global area_ff edge_ff
    set root [expr {sqrt(16.0 * $edge_ff * $edge_ff + 4.0 * $area_ff * $cap_ff)}]
    return [format %.2f [expr {(-4.0 * $edge_ff + $root) / (2.0 * $area_ff)}]]
}
