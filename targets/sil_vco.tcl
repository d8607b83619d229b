# Default target: the doubled-output VCO of the specification, on the multivibrator core
core             multivibrator
fout_ghz         {14 20}
swing_mvppd      200
current_limit_ma 12
branch_ma        {core 4.3 bridge 0.14 gain 2.0 output 3.3 bias 1.0}
vce_max_v        1.5
vctrl_v          {0 1.2}
vcc_v            {3.135 3.3 3.465}
temp_c           {-40 27 85}
area_um2         30000
