# ngspice lines for the peak VCE of every npn13G2 in sil_core_ring and sil_loop_ring, as the spectrum
# bench instantiates them (X1 with the loop closed at ep and en).
# Usage: awk -f vce_lines.awk sil_core_ring.spice sil_loop_ring.spice
function node(cell, name) {
    if (cell == "sil_loop_ring") {
        if (name in outer) return outer[name]
        return "x1." name
    }
    if (name in core) return node("sil_loop_ring", core[name])
    return "x1.xcore." name
}
BEGIN {
    split("vcc vcc vss 0 vcas vcas tail tail inp ep inn en ep ep en en btail btail gtailp gtailp gtailn gtailn otail otail outp outp outn outn", pairs, " ")
    for (i = 1; i < 36; i += 2) outer[pairs[i]] = pairs[i + 1]
    split("vcc vcc vss vss vcas vcas tail tail inp inp inn inn ep ep en en", pairs, " ")
    for (i = 1; i < 16; i += 2) core[pairs[i]] = pairs[i + 1]
    print "let worst = 0"
}
/^\.subckt/ { cell = $2 }
/^X/ && $6 == "npn13G2" {
    count++
    printf "let vce%d = v(%s)-v(%s)\n", count, node(cell, $2), node(cell, $4)
    printf "meas tran vce%d_peak max vce%d from=3n to=8n\n", count, count
    printf "if vce%d_peak gt worst\n  let worst = vce%d_peak\n  set worst_at = %s.%s\nend\n", count, count, cell, $1
}
END {
    if (count == 0) { print "no npn13G2 found" > "/dev/stderr"; exit 1 }
    printf "echo \"vce_peak = $&worst at $worst_at of %d devices\"\n", count
}
