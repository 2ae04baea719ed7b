* ============================================================================
* latch.spice  PMOS-input StrongARM comparator with NOR hold latch
* ============================================================================

.subckt latch ip in comp clk az bias_en vdda vssa

* ---- local clock gating ------------------------------------------------------
* rst is low (evaluate) only for clk = 0, az = 0 and bias_en = 1.
xgi_p   bias_off bias_en  vdda   vdda sg13_lv_pmos w=0.3u  l=0.13u
xgi_n   bias_off bias_en  vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xganta  vssa     bias_en  vssa   vssa sg13_lv_nmos w=0.3u  l=1u     $ gate area against the antenna ratio of the bias_en route
xgantb  vssa     bias_en  vssa   vssa sg13_lv_nmos w=0.3u  l=1u
xgn_p1  nor_a    clk      vdda   vdda sg13_lv_pmos w=0.6u  l=0.13u  $ three in series, slow rise is harmless
xgn_p2  nor_b    az       nor_a  vdda sg13_lv_pmos w=0.6u  l=0.13u
xgn_p3  eval     bias_off nor_b  vdda sg13_lv_pmos w=0.6u  l=0.13u
xgn_n1  eval     clk      vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xgn_n2  eval     az       vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xgn_n3  eval     bias_off vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xgr_p   rst      eval     vdda   vdda sg13_lv_pmos w=0.6u  l=0.13u  $ tail and four reset gates, about 8 fF
xgr_n   rst      eval     vssa   vssa sg13_lv_nmos w=0.3u  l=0.13u

* ---- StrongARM ---------------------------------------------------------------
* ip above in starves fn, so outp wins. The tail current passes four stop
* devices gated by the outputs, which pinch it off once one output is high:
* the input pair then stays out of full inversion for the rest of the phase,
* which saves about a third of the energy. The two stacks mirror each other
* so both outputs load the tail path alike.
xmt     top      rst      vdda   vdda sg13_lv_pmos w=0.3u  l=1u     $ weak tail, pair in weak inversion, gain ~10
xsa1    stop_a   outp     top    vdda sg13_lv_pmos w=0.5u  l=0.13u  $ stop devices, short L for little output load
xsa2    tail     outn     stop_a vdda sg13_lv_pmos w=0.5u  l=0.13u
xsb1    stop_b   outn     top    vdda sg13_lv_pmos w=0.5u  l=0.13u
xsb2    tail     outp     stop_b vdda sg13_lv_pmos w=0.5u  l=0.13u
* The input pair is a common-centroid quad, each side in two halves.
xm1a    fn       ip       tail   vdda sg13_lv_pmos w=5u    l=0.5u   $ input pair, 5 um2 a side for 1.4 mV pair sigma
xm1b    fn       ip       tail   vdda sg13_lv_pmos w=5u    l=0.5u
xm2a    fp       in       tail   vdda sg13_lv_pmos w=5u    l=0.5u
xm2b    fp       in       tail   vdda sg13_lv_pmos w=5u    l=0.5u
xm3     outn     outp     fn     vdda sg13_lv_pmos w=1u    l=0.5u   $ 4.4 mV pair sigma, 0.5 mV at the input
xm4     outp     outn     fp     vdda sg13_lv_pmos w=1u    l=0.5u
xm5     outn     outp     vssa   vssa sg13_lv_nmos w=1u    l=0.5u   $ 7.8 mV pair sigma, 0.5 mV at the input
xm6     outp     outn     vssa   vssa sg13_lv_nmos w=1u    l=0.5u

* ---- reset to ground ---------------------------------------------------------
xr1     fn       rst      vssa   vssa sg13_lv_nmos w=0.3u  l=0.13u  $ clears 20 fF in well under 1 ns
xr2     fp       rst      vssa   vssa sg13_lv_nmos w=0.3u  l=0.13u
xr3     outn     rst      vssa   vssa sg13_lv_nmos w=0.3u  l=0.13u
xr4     outp     rst      vssa   vssa sg13_lv_nmos w=0.3u  l=0.13u

* ---- NOR hold latch ----------------------------------------------------------
* Both StrongARM outputs low in reset is the hold state of a NOR latch, so
* comp keeps its decision through the whole clk-high phase. In power-down
* that state is undefined and can sit metastable, drawing current, so the
* q side takes bias_off as a third input and comp rests at 0.
xl1_pa  q_a      outn     vdda   vdda sg13_lv_pmos w=0.5u  l=0.13u  $ input threshold 0.55 V at ss, outputs split from below 0.37 V
xl1_pc  q_c      bias_off q_a    vdda sg13_lv_pmos w=0.5u  l=0.13u
xl1_pb  q        qb       q_c    vdda sg13_lv_pmos w=0.5u  l=0.13u
xl1_na  q        outn     vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xl1_nb  q        qb       vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xl1_nc  q        bias_off vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xl2_pa  qb_a     outp     vdda   vdda sg13_lv_pmos w=0.5u  l=0.13u
xl2_pb  qb       q        qb_a   vdda sg13_lv_pmos w=0.5u  l=0.13u
xl2_na  qb       outp     vssa   vssa sg13_lv_nmos w=0.15u l=0.13u
xl2_nb  qb       q        vssa   vssa sg13_lv_nmos w=0.15u l=0.13u

* ---- output driver -----------------------------------------------------------
xo_p    comp     qb       vdda   vdda sg13_lv_pmos w=0.6u  l=0.13u  $ buf_1 input and 10 fF of wire, 0.2 ns edge at tt
xo_n    comp     qb       vssa   vssa sg13_lv_nmos w=0.3u  l=0.13u

.ends latch
