# Test target: a 210 mVppd swing, whose 315 mVppd aim is just past the output stage's 314 mVppd
core             ring
fout_ghz         {14 20}
swing_mvppd      210
current_limit_ma 12
branch_ma        {core 4.5 bridge 0.1 gain 2.1 output 3.3 bias 1.0}
vce_max_v        1.5
vctrl_v          {0 1.2}
vcc_v            {3.135 3.3 3.465}
temp_c           {-40 27 85}
area_um2         30000
