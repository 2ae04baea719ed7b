# ============================================================================
# cases.toml  stand-in settings and known figures for test_cell_answers.py
# ============================================================================
# Each case sets parameters of the bench's stand-in (set) and gives the
# figures it must read (expect), or the figures that must come out void
# (void): not printed as a number, an ngspice error, or a figure that fails
# the bench's row (rows), such as the bench's own void figure. A figure
# must agree within relative (default 0.5 %) plus absolute (default 1e-12).
# A case that fails and cannot be mended is kept with known_miss = true,
# which prints it as a listed miss.

# ---- latch: strobe to comp, worst of two latches and both signs --------------
# The strobes fall through half the supply at 2.501 and 3.501 us, so each
# delay is the comp crossing less that time.
[latch]
rows = {t_ns = {max = 50}}

[[latch.case]]
label  = "high latch rising is the slowest"
expect = {t_ns = 30}

[[latch.case]]
label  = "low latch falling is the slowest"
set    = {low_t2 = "3.541u"}
expect = {t_ns = 40}

[[latch.case]]
label  = "low latch rising is the slowest"
set    = {low_t1 = "2.546u"}
expect = {t_ns = 45}

[[latch.case]]
label  = "high latch falling is the slowest"
set    = {high_t2 = "3.536u"}
expect = {t_ns = 35}

[[latch.case]]
label = "low latch never decides"
set   = {low_l1 = 0}
void  = ["t_ns"]

[[latch.case]]
label = "high latch never decides"
set   = {high_l1 = 0}
void  = ["t_ns"]

[[latch.case]]
label = "low latch never falls after the third strobe"
set   = {low_l2 = 1}
void  = ["t_ns"]

[[latch.case]]
label = "low latch decides each sign the wrong way"
set   = {low_l0 = 1, low_l1 = 0, low_l2 = 1}
void  = ["t_ns"]

[[latch.case]]
label = "low latch drops its decision before the next strobe"
set   = {low_t2 = "3.2u", low_t3 = "3.526u", low_l3 = 0}
void  = ["t_ns"]

[[latch.case]]
label = "high latch decides after the next strobe"
set   = {high_t1 = "3.46u", high_t2 = "3.6u"}
void  = ["t_ns"]

[[latch.case]]
label = "low latch moves 31 ns ahead of its strobe"
set   = {low_t1 = "2.47u"}
void  = ["t_ns"]

[[latch.case]]
label = "high latch falls 31 ns ahead of its strobe"
set   = {high_t2 = "3.47u"}
void  = ["t_ns"]

# ---- startup: last entry into the 5 % band after each event ----------------
# The enable case re-enters the band at 1.05 iref 0.95 us after enable, the
# fast ramp at 0.95 iref 0.54 us after its end, the slow ramp at 1.05 iref
# 1.1 us after its end.
[startup]
rows = {t_us = {max = 2}}

[[startup.case]]
label  = "slow ramp is the slowest"
expect = {iref_ua = 4, t_enable_us = 0.95, t_fast_ramp_us = 0.54, t_slow_ramp_us = 1.1, t_us = 1.1}

[[startup.case]]
label  = "enable is the slowest"
set    = {e_t3 = "1.5u", e_t4 = "2.0u"}
expect = {t_enable_us = 1.95, t_us = 1.95}

[[startup.case]]
label  = "fast ramp is the slowest"
set    = {f_t3 = "1.49u", f_t4 = "1.59u"}
expect = {t_fast_ramp_us = 1.54, t_us = 1.54}

# In at 0.285 us, out at 0.4 us, in again at 1.075 us.
[[startup.case]]
label  = "enable current rings out of the band and back"
set    = {e_t2 = "0.3u", e_a2 = 1.0, e_t3 = "0.7u", e_a3 = 1.2, e_t4 = "1.2u", e_a4 = 1.0}
expect = {t_enable_us = 1.075, t_us = 1.1}

[[startup.case]]
label  = "fast case in the band before its supply settles"
set    = {f_t1 = "-0.51u", f_t2 = "-0.11u", f_a2 = 1.0, f_t3 = "-0.01u", f_a3 = 1.0, f_t4 = "0.1u", f_a4 = 1.0}
expect = {t_fast_ramp_us = 0, t_us = 1.1}
absolute = 1e-9

[[startup.case]]
label  = "enable current ends outside the band"
set    = {e_a4 = 0.9}
expect = {t_enable_us = 1000, t_us = 1000}

[[startup.case]]
label  = "reference copy stuck near zero current"
set    = {iref = "0.5u"}
expect = {t_enable_us = 1000, t_fast_ramp_us = 1000, t_slow_ramp_us = 1000, t_us = 1000}

[[startup.case]]
label = "slow case stays at half its current"
set   = {s_a2 = 0.5, s_a3 = 0.5, s_a4 = 0.5}
void  = ["t_us"]

[[startup.case]]
label = "slow case never leaves the band"
set   = {s_a0 = 1, s_a1 = 1, s_a2 = 1, s_a3 = 1, s_a4 = 1}
void  = ["t_us"]

# ---- autozero: phase margin of the differential loop -------------------------
# The loop is (own - cross) P. Its unity-gain frequency solves
# (own - cross)^2 = (1 + (f/p1)^2)(1 + (f/p2)^2), and the margin is
# 180 - atan(f/p1) - atan(f/p2) degrees there.
[autozero]

[[autozero.case]]
label  = "loop of 101, poles at 10 kHz and 2 MHz"
expect = {pm_deg = 65.972, gain_db = 40.086, ugf_hz = 917888}

[[autozero.case]]
label  = "second pole at 0.5 MHz"
set    = {p2 = "0.5meg"}
expect = {pm_deg = 39.409, ugf_hz = 628632}

[[autozero.case]]
label  = "cross gain adding to the loop"
set    = {cross = 30}
expect = {pm_deg = 61.009, gain_db = 42.278}

[[autozero.case]]
label  = "cross gain taking from the loop"
set    = {cross = -30}
expect = {pm_deg = 72.490, gain_db = 36.902}

[[autozero.case]]
label = "loop gain never reaches unity"
set   = {own = -0.5, cross = 0}
void  = ["pm_deg"]

# ---- vaz: top-plate level over the last 0.5 us ------------------------------
[vaz]

[[vaz.case]]
label  = "top plate ramps from 0.35 to 0.39 V in the window"
expect = {vaz_v = 0.37, hold_v = 0.36, idd_ua = 5}

[[vaz.case]]
label  = "top plate above the range, hold node ramping"
set    = {early = 0.1, top_a = 0.45, top_b = 0.45, hold_a = 0.30, hold_b = 0.40}
expect = {vaz_v = 0.45, hold_v = 0.35}

[[vaz.case]]
label  = "preamp that never drives the top plate reads 0 V"
set    = {early = 0, top_a = 0, top_b = 0}
expect = {vaz_v = 0}
absolute = 1e-9

# ---- powerdown: mean current in each window, the larger of the two -----------
[powerdown]

[[powerdown.case]]
label  = "clock running draws more"
expect = {idd_na = 260}

[[powerdown.case]]
label  = "clock stopped draws more"
set    = {stop_a = "300n", stop_b = "340n"}
expect = {idd_na = 350}

[[powerdown.case]]
label  = "reference current counted with the supply"
set    = {stop_ref = "500n"}
expect = {idd_na = 620}

[[powerdown.case]]
label  = "current back into vdda read by its size"
set    = {run_a = "-180n", run_b = "-220n", run_ref = "0"}
expect = {idd_na = 200}

# ---- hold: top-plate droop less hold droop, in LSB of the b0 step ------------
# Both read 5.45 and 15.45 us apart, 10 us of drift. The b0 step is read over
# 1 us, which holds a tenth of the top plate's drift, and the deck takes it
# out again, so the LSB is b0_step.
[hold]
rows = {diff_droop_lsb = {max = 0.1}}

[[hold.case]]
label  = "top plate droops 3 mV, hold node 1.5 mV"
expect = {top_droop_mv = -3, hold_droop_mv = -1.5, diff_droop_mv = -1.5, lsb_mv = 3.9, droop_lsb = 0.769231, diff_droop_lsb = 0.384615, top_offset_mv = 19.9325}

[[hold.case]]
label  = "only the hold node droops"
set    = {top_rate = 0}
expect = {diff_droop_mv = 1.5, lsb_mv = 3.9, droop_lsb = 0, diff_droop_lsb = 0.384615}
absolute = 1e-9

[[hold.case]]
label  = "top plate rises 2 mV, hold node falls 1 mV"
set    = {top_rate = 200, hold_rate = -100}
expect = {top_droop_mv = 2, diff_droop_mv = 3, lsb_mv = 3.9, diff_droop_lsb = 0.769231}

[[hold.case]]
label  = "half the b0 step"
set    = {b0_step = "1.95m"}
expect = {lsb_mv = 1.95, diff_droop_lsb = 0.769231}

[[hold.case]]
label = "no b0 step"
set   = {b0_step = 0, top_rate = 0}
void  = ["diff_droop_lsb"]

[[hold.case]]
label = "no hold node in the preamp"
stub  = "hold_unnamed.sp"
void  = ["diff_droop_lsb"]

# ---- first_conversion: code and top-plate range from 1 to 18 us -------------
# The deck's code is 128. The top plate's swing to early at 0.5 us lies
# before the measured span.
[first_conversion]
rows = {top_min_v = {min = -0.1}, top_headroom_v = {min = 0}}

[[first_conversion.case]]
label  = "low peak first"
expect = {code_out = 128, error_lsb = 0, top_min_v = -0.05, top_max_v = 1.05, top_headroom_v = 0.15}
absolute = 1e-9

[[first_conversion.case]]
label  = "high peak first"
set    = {first = 1.1, second = -0.08}
expect = {top_min_v = -0.08, top_headroom_v = 0.1}

[[first_conversion.case]]
label  = "top plate above vdd"
set    = {second = 1.25, early = 1.5}
expect = {top_headroom_v = -0.05}

[[first_conversion.case]]
label  = "word one code high"
set    = {word = 129}
expect = {code_out = 129, error_lsb = 1}

[[first_conversion.case]]
label = "no top-plate net"
stub  = "first_conversion_unnamed.sp"
void  = ["top_min_v", "top_headroom_v"]

# ---- convert: top-plate range over every part ---------------------------------
# Each part runs sequence.sp's own measurement, and sequence.py reads the
# parts' logs. The top plate's swing to early at 0.5 us in each part lies
# before the measured span.
[convert]
rows = {top_min_v = {min = -0.1}, top_headroom_v = {min = 0}}

[[convert.case]]
label  = "both extremes in the second part"
parts  = [{levels = [146, 15], set = {word_0 = 146, word_1 = 15, first = -0.02, second = 0.9}},
          {levels = [0], set = {word_0 = 0, first = -0.06, second = 0.95}}]
expect = {code0 = 146, code1 = 15, code2 = 0, error_lsb = 0, top_min_v = -0.06, top_headroom_v = 0.25}

[[convert.case]]
label  = "both extremes in the first part, high peak first"
parts  = [{levels = [37], set = {word_0 = 37, first = 1.0, second = -0.07}},
          {levels = [219], set = {word_0 = 219, first = -0.01, second = 0.8}}]
expect = {code0 = 37, code1 = 219, top_min_v = -0.07, top_headroom_v = 0.2}

[[convert.case]]
label  = "top plate above vdd in one part"
parts  = [{levels = [74], set = {word_0 = 74, second = 1.26, early = 1.5}},
          {levels = [110], set = {word_0 = 110}}]
expect = {top_min_v = -0.05, top_headroom_v = -0.06}

[[convert.case]]
label  = "a part with no top-plate net"
parts  = [{levels = [74], set = {word_0 = 74}},
          {levels = [110], stub = "sequence_unnamed.sp", set = {word_0 = 110}}]
void   = ["top_min_v", "top_headroom_v"]

# A transient that stops with an error fails its part in simulate(), and a
# word that is not found reads -1 there, which sequence.py refuses.
[[convert.case]]
label  = "a part whose transient stops at 25 us, before its second word"
parts  = [{levels = [146, 15], set = {word_0 = 146, word_1 = 15, abort_at = "25u"}},
          {levels = [0], set = {word_0 = 0}}]
void   = ["code1", "top_min_v", "top_headroom_v"]
