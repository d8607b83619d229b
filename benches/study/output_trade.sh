#!/bin/sh
# Trade study of the doubled output path on the schematic, from the committed views.
# Usage: benches/study/output_trade.sh VIEWS OUT  (make study-output)
set -eu
export PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"

# One case a line: name, corner, mismatch seed (0 for none), then .param overrides or "direct".
cases() {
    for corner in tt slow_hot; do
        for ibridge in 0.07m 0.14m 0.28m; do
            echo "bridge_$ibridge $corner 0 ibridge=$ibridge"
        done
        for itail0 in 2.0m 2.5m 3.0m; do
            echo "core_$itail0 $corner 0 itail0=$itail0"
        done
        echo "gain_stage $corner 0 -"
        echo "no_gain_stage $corner 0 direct"
    done
    for corner in slow_hot fast_cold; do
        echo "tails_3.465V $corner 0 tails"
    done
    for corner in tt slow_hot fast_cold; do
        for vctrl in 0 1.2; do
            echo "vce_vctrl_$vctrl $corner 0 vce:vctrl=$vctrl"
        done
    done
    for ibridge in 0.07m 0.14m 0.28m; do
        for seed in 1 2 3 4 5 6 7 8; do
            echo "bridge_$ibridge tt $seed ibridge=$ibridge"
        done
    done
}

run() {
    name=$1 corner=$2 seed=$3 change=$4
    folder=$out/$name.$corner.$seed
    case $corner in
        tt) models=typ temp=27 ;;
        slow_hot) models=wcs temp=85 ;;
        fast_cold) models=bcs temp=-40 ;;
        *) echo "study: unknown corner $corner" >&2; exit 1 ;;
    esac
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$views/sil_core_ring.spice" "$views/sil_loop_ring.spice" "$views/spectrum.sp" "$folder/"
    if [ "$seed" != 0 ]; then
        models=${models}_mismatch
    fi
    sed -i "s/^\.lib cornerHBT\.lib hbt_typ$/.lib cornerHBT.lib hbt_$models/; s/^\.lib cornerRES\.lib res_typ$/.lib cornerRES.lib res_$models/; s/^\.lib cornerCAP\.lib cap_typ$/.lib cornerCAP.lib cap_$models\n.temp $temp/" "$folder/spectrum.sp"
    grep -q "^\.lib cornerHBT\.lib hbt_$models$" "$folder/spectrum.sp" || { echo "study: no model line for $corner in $folder" >&2; exit 1; }
    if [ "$seed" != 0 ]; then
        sed -i "s/^\.temp $temp$/.temp $temp\n.option seed=$seed/" "$folder/spectrum.sp"
    fi

    # Without a gain stage the output stage's bases take the coupled bridge directly.
    if [ "$change" = direct ]; then
        sed -i '/^XQG[12]/d; /^XRG[12]/d; /^XRE/d; /^XCE/d; s/^\(XQO1[A-Z]* outp\) gcp /\1 gip /; s/^\(XQO2[A-Z]* outn\) gcn /\1 gin /' "$folder/sil_loop_ring.spice"
        change="igain=0"
        sed -i 's/^Igainp gtailp 0 .*/Rgainp gtailp 0 1meg/; s/^Igainn gtailn 0 .*/Rgainn gtailn 0 1meg/' "$folder/spectrum.sp"
    fi
    # tail nodes at the top of the supply, for the tail devices' degeneration
    if [ "$change" = tails ]; then
        change="vdd=3.465"
        sed -i 's/^save ep en loadp loadn$/save ep en loadp loadn tail btail gtailp otail/; s/^op$/op\necho "tail nodes: pair $\&v(tail) followers $\&v(ep) bridge $\&v(btail) gain $\&v(gtailp) output $\&v(otail)"/' "$folder/spectrum.sp"
    fi
    # peak VCE of every HBT over the measured window
    case $change in vce:*)
        change=${change#vce:}
        sed -i '/^save ep en loadp loadn$/d' "$folder/spectrum.sp"
        awk -f "$(dirname "$0")/vce_lines.awk" "$folder/sil_core_ring.spice" "$folder/sil_loop_ring.spice" >"$folder/vce.lines"
        sed -i "/^tran 1p 8n 0 1p$/r $folder/vce.lines" "$folder/spectrum.sp" ;;
    esac
    if [ "$change" != - ]; then
        sed -i "s/^\(\.param itail0=.*\)$/\1\n.param $change/" "$folder/spectrum.sp"
    fi
    (cd "$folder" && ngspice -b spectrum.sp >run.log 2>&1) || { echo "study: ngspice failed in $folder" >&2; exit 1; }
    figures=$(grep -E '^(fout_ghz|swing_mvppd|half_rate_dbc|core_mvppd) = |^tail nodes: |^vce_peak = ' "$folder/run.log" | tr -s ' ' | tr '\n' ' ')
    [ -n "$figures" ] || { echo "study: no figures in $folder/run.log" >&2; exit 1; }
    echo "$name $corner seed $seed: $figures"
}

# one case, as xargs calls it
if [ "${1:-}" = --one ]; then
    views=$2 out=$3
    shift 3
    run "$@"
    exit
fi

views=$1 out=$2
cases | xargs -P "$(nproc)" -L 1 "$0" --one "$views" "$out" | sort
