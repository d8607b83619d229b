# sil_vco sizes, written by gradient-sizer from targets/sil_vco.tcl at commit 1918cd4

unit {
    npn13G2  {Nx 1 le 0.9u we 0.07u}
    rppd     {w 1u l 1u}
    cap_cmim {w 4u l 4u}
}

bias {
    itail                      2m
    ifollow                    1m
    ifollow_low                0.7m
    ifollow_high               1.42857m
    vcasdrop                   0.60
    degeneration_pair_tail     0.20
    degeneration_follower_tail 0.70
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
    RF1 {cell rppd units 3 role {follower base resistor, p side}}
    RF2 {cell rppd units 3 role {follower base resistor, n side}}
    CF1 {cell cap_cmim units 1 role {follower base capacitor, p side}}
    CF2 {cell cap_cmim units 1 role {follower base capacitor, n side}}
    Q5  {cell npn13G2 units 1 role {follower, p side}}
    Q6  {cell npn13G2 units 1 role {follower, n side}}
    RC1 {cell rppd units 1 role {follower collector resistor, p side}}
    RC2 {cell rppd units 1 role {follower collector resistor, n side}}
    CB1 {cell cap_cmim units 6 role {follower emitter capacitor, p side}}
    CB2 {cell cap_cmim units 6 role {follower emitter capacitor, n side}}
    CV  {cell cap_cmim units 8 role {cascode bias bypass}}
}

predicted {
    gain_db             25.09
    f180_ghz            10.671
    gain180_db          6.41
    q                   0.713
    swing_core_mvppd    254
    f180_vctrl_low_ghz  10.199
    f180_vctrl_high_ghz 11.074
    vce_pair_v          0.871
    vce_cascode_v       0.824
    vce_follower_v      1.203
    vce_follower_peak_v 1.470
    vce_peak_v          1.602
    vce_peak_at         {Q5, Q6 at 3.135 V, -40 C, vctrl 0 V}
    window_misses       2
    einj_ratio          {not available}
    lock_margin         {not available}
}
