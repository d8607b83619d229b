# sil_vco sizes, written by gradient-sizer from targets/sil_vco_ring.tcl at commit 63b52f7

core ring

unit {
    npn13G2  {Nx 1 le 0.9u we 0.07u}
    rppd     {w 1u l 1u}
    cap_cmim {w 4u l 4u}
}

bias {
    itail                      2.44m
    ifollow                    0.96m
    itail0                     2.5m
    itail1                     -0.1m
    ifollow0                   0.9m
    ifollow1                   0.1m
    ibridge                    0.14m
    igain                      2m
    ioutput                    3.3m
    vcasdrop                   0.80
    degeneration_pair_tail     0.20
    degeneration_follower_tail 0.55
}

device {
    Q1  {cell npn13G2 units 4 role {pair, p side}}
    Q2  {cell npn13G2 units 4 role {pair, n side}}
    Q3  {cell npn13G2 units 1 role {cascode, p side}}
    Q4  {cell npn13G2 units 1 role {cascode, n side}}
    RL1 {cell rppd units 2 role {load, p side}}
    RL2 {cell rppd units 2 role {load, n side}}
    CL1 {cell cap_cmim units 2 role {load capacitor, p side}}
    CL2 {cell cap_cmim units 2 role {load capacitor, n side}}
    RF1 {cell rppd units 4 role {follower base resistor, p side}}
    RF2 {cell rppd units 4 role {follower base resistor, n side}}
    CF1 {cell cap_cmim units 1 role {follower base capacitor, p side}}
    CF2 {cell cap_cmim units 1 role {follower base capacitor, n side}}
    Q5  {cell npn13G2 units 1 role {follower, p side}}
    Q6  {cell npn13G2 units 1 role {follower, n side}}
    RC1 {cell rppd units 2 role {follower collector resistor, p side}}
    RC2 {cell rppd units 2 role {follower collector resistor, n side}}
    CC1 {cell cap_cmim units 4 role {follower collector bypass, p side}}
    CC2 {cell cap_cmim units 4 role {follower collector bypass, n side}}
    CB1 {cell cap_cmim units 10 role {follower emitter capacitor, p side}}
    CB2 {cell cap_cmim units 10 role {follower emitter capacitor, n side}}
    CV  {cell cap_cmim units 8 role {cascode bias bypass}}
    CX1 {cell cap_cmim units 16 role {bridge input coupling, p side}}
    CX2 {cell cap_cmim units 16 role {bridge input coupling, n side}}
    RX1 {cell rppd units 10 role {bridge input bias, p side}}
    RX2 {cell rppd units 10 role {bridge input bias, n side}}
    QB1 {cell npn13G2 units 2 role {bridge, top p}}
    QB2 {cell npn13G2 units 2 role {bridge, top n}}
    QB3 {cell npn13G2 units 2 role {bridge, bottom p}}
    QB4 {cell npn13G2 units 2 role {bridge, bottom n}}
    RT  {cell rppd units 20 role {bridge top feed}}
    RA1 {cell rppd units 16 role {ladder arm 1, top resistor}}
    QL1 {cell npn13G2 units 1 role {ladder arm 1, top diode}}
    QL2 {cell npn13G2 units 1 role {ladder arm 1, bottom diode}}
    RA2 {cell rppd units 16 role {ladder arm 1, bottom resistor}}
    RA3 {cell rppd units 16 role {ladder arm 2, top resistor}}
    QL3 {cell npn13G2 units 1 role {ladder arm 2, top diode}}
    QL4 {cell npn13G2 units 1 role {ladder arm 2, bottom diode}}
    RA4 {cell rppd units 16 role {ladder arm 2, bottom resistor}}
    CG1 {cell cap_cmim units 24 role {gain stage coupling, p side}}
    CG2 {cell cap_cmim units 24 role {gain stage coupling, n side}}
    RB1 {cell rppd units 10 role {gain stage base bias, p side}}
    RB2 {cell rppd units 10 role {gain stage base bias, n side}}
    QG1 {cell npn13G2 units 1 role {gain stage, p side}}
    QG2 {cell npn13G2 units 1 role {gain stage, n side}}
    RE  {cell rppd units 6 role {gain stage emitter degeneration}}
    CE  {cell cap_cmim units 23 role {gain stage emitter bypass}}
    RG1 {cell rppd units 5 role {gain stage load, p side}}
    RG2 {cell rppd units 5 role {gain stage load, n side}}
    QO1 {cell npn13G2 units 2 role {output stage, p side}}
    QO2 {cell npn13G2 units 2 role {output stage, n side}}
    RO1 {cell rppd units 3 role {output load, p side}}
    RO2 {cell rppd units 3 role {output load, n side}}
}

predicted {
    gain_db              26.33
    f180_ghz             9.385
    gain180_db           6.00
    q                    0.640
    swing_core_mvppd     239
    swing_switched_mvppd 314
    f180_vctrl_low_ghz   9.293
    f180_vctrl_high_ghz  9.468
    band_low_ghz         18.586
    band_high_ghz        18.936
    band_misses          {low high}
    vce_pair_v           0.808
    vce_cascode_v        0.892
    vce_follower_v       1.045
    vce_follower_peak_v  1.264
    vce_peak_v           1.365
    vce_peak_at          {follower tail devices at 3.465 V, 85 C, vctrl 1.2 V}
    window_misses        2
    tail_v_pair          {0.84 1.08}
    tail_v_follower      {1.72 1.86}
    tail_v_bridge        {0.91 1.18}
    tail_v_gain          {0.79 1.02}
    tail_v_output        {0.90 1.01}
    einj_ratio           0.345
    lock_margin          0.270
    lock_verdict         {does not lock}
}
