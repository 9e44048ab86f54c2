# Round figures whose budget is worked by hand in tests/test_budget.py
corner = "known"            # hand-written
bit_rate = 2.5e9            # hand-written
iph_pp_ua = 100             # hand-written
eye_height_mv = 200         # hand-written
eye_width_ui = 0.5          # hand-written
sampling_offset_ps = -10    # hand-written
transimpedance_dbohm = 60   # hand-written, 1 kohm
front_noise_mv_rms = 3      # hand-written
noise_share_tia_pct = 64    # hand-written
noise_share_ctle_pct = 36   # hand-written
noise_share_vga_pct = 0     # hand-written
noise_share_cmfb_pct = 0    # hand-written
slicer_noise_mv_rms = 4     # hand-written
slicer_offset_mv = 0        # hand-written
dcoc_offset_mv = 0          # hand-written
dcoc_offset_sigma_mv = 0    # hand-written
baseline_wander_pct = 0     # hand-written
pi_inl_pp_ps = 10           # hand-written
pi_skew_ps = 0              # hand-written
half_period_error_ps = 0    # hand-written
slicer_aperture_ps = 0      # hand-written
jitter_ps_rms = 1           # hand-written
cdr_latency_words = 2       # hand-written
kp_log2 = 0                 # hand-written
ki_log2 = 6                 # hand-written
transition_density = 0.5    # hand-written
target_ber = 1e-12          # hand-written
