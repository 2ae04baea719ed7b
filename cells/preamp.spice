* ============================================================================
* preamp.spice  auto-zeroed PMOS preamplifier with constant-gm bias
* ============================================================================

.subckt preamp vx op on az bias_en vdda vssa

* ---- local drivers -----------------------------------------------------------
xmenbn enb   bias_en vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmenbp enb   bias_en vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmenn  en    enb     vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmenp  en    enb     vdda vdda sg13_lv_pmos w=0.6u l=0.13u
* One driver serves both az switches, so their gate edges are the same edge.
xmazbn azb   az      vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmazbp azb   az      vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmazsn azs   azb     vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmazsp azs   azb     vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmtien aztie azs     vssa vssa sg13_lv_nmos w=0.3u l=0.13u   $ ties the T-switch middles once azs is low
xmtiep aztie azs     vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* ---- bias core ---------------------------------------------------------------
xmn1   vbn   vbn  vssa vssa sg13_lv_nmos w=8u  l=1u            $ weak inversion at 0.5 uA
xmn2   n2d   vbn  rb   vssa sg13_lv_nmos w=64u l=1u ng=8       $ K = 8, so I R_B = VT ln 8
xmn2e  vbp   en   n2d  vssa sg13_lv_nmos w=1u  l=0.13u         $ opens the wide xmn2 path in power-down
xrbh   rb    rbm  vssa      rhigh w=1u   l=53.5u               $ R_B 76 k of 140 k typ
xrbp1  rbm   nbp  vssa      rppd  w=0.5u l=62.3u               $ 64 k in two halves, +170 ppm/K flattens V_az over T
xrbp2  nbp   vssa vssa      rppd  w=0.5u l=62.3u
xmp1   vbn   vbp  vdda vdda sg13_lv_pmos w=2u  l=4u            $ 0.5 uA, moderate inversion
xmp2   vbp   vbp  vdda vdda sg13_lv_pmos w=2u  l=4u
xmpdp  vbp   en   vdda vdda sg13_lv_pmos w=0.6u l=0.13u        $ power-down: mirrors and tail off
xmpdn  vbn   enb  vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* ---- start-up ----------------------------------------------------------------
* sup starts low (reset in power-down, held by xcsu through a supply ramp) and
* lets xmsi push current into vbn; the running core charges sup to vdda, after
* which the branch carries only leakage.
xmsu   sup   vbp  vdda vdda sg13_lv_pmos w=2u   l=4u           $ 0.5 uA copy charges sup in 0.1 us
xmsr   sup   enb  vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xcsu   sup   vssa           cap_cmim w=5u l=5u                 $ 38 fF
xmse   inj   enb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u        $ no kick current in power-down
xmsi   vbn   sup  inj  vdda sg13_lv_pmos w=0.3u l=0.13u

* ---- input pair and loads ----------------------------------------------------
* The pair is drawn as a common-centroid quad, each side in two halves with
* the dummies (all terminals on cs) at the row ends. Each load is two
* halves in series, joined at nla and nlb, drawn in the order la1 lb1 lb2
* la2 between two dummies on vssa.
xmt    cs    vbp  vdda vdda sg13_lv_pmos w=16u l=4u ng=8       $ 8 x xmp1: 4 uA tail, 0.7 nA off at ff
xmpd1  cs    cs   cs   cs   sg13_lv_pmos w=8u l=0.25u ng=2
xmpa1  op    vx   cs   cs   sg13_lv_pmos w=8u l=0.25u ng=2     $ 16u pair: gm/Id 22 at ff, pair sigma 1.6 mV
xmpb1  on    hold cs   cs   sg13_lv_pmos w=8u l=0.25u ng=2     $ W also sets gate tunnelling, 110 pA at ff
xmpb2  on    hold cs   cs   sg13_lv_pmos w=8u l=0.25u ng=2
xmpa2  op    vx   cs   cs   sg13_lv_pmos w=8u l=0.25u ng=2
xmpd2  cs    cs   cs   cs   sg13_lv_pmos w=8u l=0.25u ng=2
xrla1  op    nla  vssa      rhigh w=1u l=63.5u                 $ 180 k in all: V_az = I_D R_L = 0.38 V typ
xrla2  nla   vssa vssa      rhigh w=1u l=63.5u
xrlb1  on    nlb  vssa      rhigh w=1u l=63.5u
xrlb2  nlb   vssa vssa      rhigh w=1u l=63.5u
xrld1  vssa  vssa vssa      rhigh w=1u l=63.5u
xrld2  vssa  vssa vssa      rhigh w=1u l=63.5u
xmcla  op    op   on   vssa sg13_lv_nmos w=1u l=1u             $ clamps op - on near 0.3 V, idle at balance
xmclb  on    on   op   vssa sg13_lv_nmos w=1u l=1u

* ---- auto-zero switches and hold -------------------------------------------
* Thick-oxide switches: a longer thin-oxide channel leaks more in this kit
* (1.4 nA at L = 1 um, ff 85 C), the thick-oxide one 5 to 17 pA.
* Each is a T: two halves in series with the middle tied to ground while az
* is low. Every latch reset kicks op and on about 0.3 V below ground, which
* would open a single switch for a few ns each period and drain the top
* plate. The tie follows azs through one more inverter, so it closes only
* after the halves have opened.
xsa1   vx    azs  mida vssa sg13_hv_nmos w=2u l=0.45u          $ loop UGF 0.89 MHz at ss 85 C 1.08 V, settled within az
xsa2   mida  azs  op   vssa sg13_hv_nmos w=2u l=0.45u
xsat   mida  aztie vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsb1   hold  azs  midb vssa sg13_hv_nmos w=2u l=0.45u
xsb2   midb  azs  on   vssa sg13_hv_nmos w=2u l=0.45u
xsbt   midb  aztie vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xch    hold  vssa           cap_cmim w=32.6u l=32.6u           $ 1.60 pF: 21 units plus top-plate wiring

.ends preamp
