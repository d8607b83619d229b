#!/bin/sh
# The ring's band from the tune bench on its extracted sil_loop_ring at every corner, with the ring's
# own bench law for its tails. Usage: benches/study/ring_band.sh RING_SIZES OUT  (make study-ring-band)
set -eu
sizes=$1 out=$2
mkdir -p "$out"
template=lib/gsizer/templates/tune.sp
bias=$(sed -n 's/^\.param itail0=.*/&/p' benches/spectrum.sp)
[ -n "$bias" ] || { echo "ring_band: no bias line in benches/spectrum.sp" >&2; exit 1; }
grep -q "from $sizes" benches/spectrum.sp || { echo "ring_band: benches/spectrum.sp is not written from $sizes" >&2; exit 1; }

# The ring closes its loop at the follower emitters, so its core is ep - en, named cp, cn here.
# The extracted netlist carries its own wiring, and its HBTs are not probed.
sed -e 's|^\.include \.\./cells/sil_core\.spice$|.include ../../../cells/sil_core_ring.spice|' \
    -e 's|^\.include \.\./cells/sil_loop\.spice$|.include ../../../cells/sil_loop_ring.spice|' \
    -e "s|^\\.param itime0=.*|$bias|" \
    -e 's|^Vtc vtc 0 {vdd-vtcdrop}$|Vcas vcas 0 {vdd-vcasdrop}|' \
    -e 's|^X1 vcc 0 vtc .* sil_loop$|X1 vcc 0 vcas tail cp cn cp cn btail gtailp gtailn otail outp outn sil_loop_ring|' \
    -e 's|^Itimep tailp 0 .*|Itail tail 0 {itail0+itail1*vctrl}|' \
    -e '/^Itimen tailn 0 /d' \
    -e 's|^Ifollowp ep 0 .*|Ifollowp cp 0 {ifollow0+ifollow1*vctrl}|' \
    -e 's|^Ifollown en 0 .*|Ifollown cn 0 {ifollow0+ifollow1*vctrl}|' \
    -e '/^\* lumped wiring estimate$/d' \
    -e 's|^\* sil_loop tuning sweep$|* sil_loop_ring tuning sweep, cut from the tune bench by benches/study/ring_band.sh|' \
    "$template" >"$out/tune_ring.sp"
for line in 'sil_loop_ring$' '^Itail tail' '^Ifollowp cp' '^Vcas vcas' "^\\.param itail0="; do
    grep -q "$line" "$out/tune_ring.sp" || { echo "ring_band: the tune template no longer takes the ring's line $line" >&2; exit 1; }
done

cat >"$out/ring.toml" <<CONFIG
include = "signoff/sil_vco.limits.toml"
name = "ring_band"

[library]
layout = "build/views/{cell}.gds"
schematic = "cells/{cell}.spice"
parasitics = "rc"

[[cell]]
name = "sil_core_ring"

[[cell]]
name = "sil_loop_ring"

[[bench]]
name = "tune"
deck = "$out/tune_ring.sp"
minutes = 20
CONFIG

signoff sim "$out/ring.toml" tune --samples 0 >"$out/sim.txt" 2>&1 || true
grep -E '^row (fout_low|fout_high|tuning_gap)' "$out/sim.txt" || { echo "ring_band: no tune rows in $out/sim.txt" >&2; exit 1; }
