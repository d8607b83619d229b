# sil_vco sizes, written by gradient-sizer from targets/sil_vco.tcl at commit d6fbd16

core multivibrator

unit {
    npn13G2  {Nx 1 le 0.9u we 0.07u}
    rppd     {w 1u l 1u}
    cap_cmim {w 4u l 4u}
}

bias {
    itime0  0.33m
    itime1  0.225m
    ifollow 1m
    ibridge 0.14m
    igain   2m
    ioutput 3.3m
    vtcdrop 1.60
}

device {
    Q1  {cell npn13G2 units 2 role {emitter-coupled pair, p side}}
    Q2  {cell npn13G2 units 2 role {emitter-coupled pair, n side}}
    QT1 {cell npn13G2 units 2 role {timing tail cascode, p side}}
    QT2 {cell npn13G2 units 2 role {timing tail cascode, n side}}
    CT  {cell cap_cmim units 1 role {timing capacitor} unit {w 4.75u l 4.75u}}
    RK  {cell rppd units 1 role {common load feed} strings 2}
    CK  {cell cap_cmim units 8 role {common load feed bypass}}
    RL1 {cell rppd units 2 role {load above the follower tap, p side}}
    RL2 {cell rppd units 2 role {load above the follower tap, n side}}
    RM1 {cell rppd units 2 role {load below the follower tap, p side}}
    RM2 {cell rppd units 2 role {load below the follower tap, n side}}
    QD1 {cell npn13G2 units 1 role {clamp diode, p side}}
    QD2 {cell npn13G2 units 1 role {clamp diode, n side}}
    RD1 {cell rppd units 1 role {clamp resistor, p side} strings 3}
    RD2 {cell rppd units 1 role {clamp resistor, n side} strings 3}
    Q5  {cell npn13G2 units 1 role {output follower, p side}}
    Q6  {cell npn13G2 units 1 role {output follower, n side}}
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
    law_tt                {69.39 -28.98}
    law_slow_hot          {51.36 1.91}
    law_fast_cold         {79.85 -41.35}
    band_tt_ghz           {11.03 23.07}
    band_slow_hot_ghz     {12.69 22.85}
    band_fast_cold_ghz    {9.97 21.81}
    band_misses           {}
    vce_peak_v            1.259
    vce_peak_at           {Q1 at fast_cold, 3.465 V, 0.00033 A a timing tail}
    vce_Q1                {0.446 1.259}
    vce_Q2                {0.446 1.259}
    vce_QT1               {0.654 1.135}
    vce_QT2               {0.654 1.135}
    vce_QD1               {0.455 0.903}
    vce_QD2               {0.455 0.903}
    vce_Q5                {0.930 1.179}
    vce_Q6                {0.929 1.179}
    vce_QB1               {0.638 0.853}
    vce_QB2               {0.638 0.853}
    vce_QB3               {0.644 0.853}
    vce_QB4               {0.644 0.853}
    vce_QL1               {0.655 0.780}
    vce_QL2               {0.646 0.778}
    vce_QL3               {0.655 0.780}
    vce_QL4               {0.646 0.778}
    vce_QG1               {0.827 1.217}
    vce_QG2               {0.797 1.232}
    vce_QO1               {0.711 0.991}
    vce_QO2               {0.694 1.008}
    tail_v_timing         {1.31 2.14}
    tail_v_follower       {1.54 2.12}
    tail_v_bridge         {0.68 1.08}
    tail_v_gain           {0.52 0.91}
    tail_v_output         {0.53 1.20}
    reference_ptat_share  0.477
    currents_tt_ma        {timing 1.200 follower 2.000 bridge 0.140 gain 2.000 output 3.300 total 8.640}
    currents_slow_hot_ma  {timing 1.191 follower 1.986 bridge 0.139 gain 1.986 output 3.276 total 8.578}
    currents_fast_cold_ma {timing 1.191 follower 1.986 bridge 0.139 gain 1.986 output 3.276 total 8.578}
}

wiring {
    xcore.lp 15f
    xcore.ln 15f
    xcore.tp 7.5f
    xcore.tn 7.5f
    xcore.lc 10.5f
    xcore.kp 4.5f
    xcore.kn 4.5f
    xcore.e1 10f
    xcore.e2 10f
    ep       66f
    en       66f
    btail    36f
    bt       35f
    gtailp   29f
    gtailn   34f
    gip      30f
    gin      30f
    bm       30f
    xp       29f
    xn       29f
    otail    8f
    gcp      5.2f
    gcn      5.2f
    outp     4.7f
    outn     4.7f
}
