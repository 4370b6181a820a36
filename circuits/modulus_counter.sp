* Program and swallow counter over the 4/5 prescaler, N = 12 + sel
* Every output period is three prescaler cycles (four with sel2), and the prescaler divides
* by 5 in the first cycle if sel0 is set and in the second and third if sel1 is set. sel is
* taken at the reload, the clock edge that raises out: sel0 goes straight into the mode flop,
* while sel1 and sel2 are caught in flops that sample every edge and are read one edge later.
.subckt modulus_counter clk sel0 sel1 sel2 mode out vdd vss

* sel1 and sel2 sampled on every clock, used one cycle after the reload
XPB1A a1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XPB1B x1 sel1 a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XNB1A x1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPB1C y1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge
XNB1B y1 x1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNB1C d1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPB1D b1n y1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNB1D b1n y1 e1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNB1E e1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock

XPB2A a2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XPB2B x2 sel2 a2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XNB2A x2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPB2C y2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge
XNB2B y2 x2 d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNB2C d2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPB2D b2n y2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNB2D b2n y2 e2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNB2E e2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock

* program counter: 00, 11, 01 with sel2 low; 00, 10, 11, 01 with sel2 high
XPQ1A a3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XPQ1B x3 q2 a3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XNQ1A x3 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPQ1C y3 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge
XNQ1B y3 x3 d3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ1C d3 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPQ1D q1 y3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ1D q1 y3 e3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ1E e3 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock

* q2 takes sel2 one edge after the reload
XPQ2A a4 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three-high stack
XPQ2B b4 q1 a4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three-high stack
XPQ2C x4 q2n b4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three-high stack
XPQ2D x4 b2n b4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three-high stack
XNQ2A x4 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ2B x4 q2n c4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ2C c4 b2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPQ2E y4 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge
XNQ2D y4 x4 d4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ2E d4 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPQ2F q2n y4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ2F q2n y4 e4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNQ2G e4 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock

XPI1 q2 q2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ also feeds the fb driver
XNI1 q2 q2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ also feeds the fb driver
XPI2 q1n q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
XNI2 q1n q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum

* swallow: mode is sel0 in the first cycle after the reload, then sel1 twice
XPI3 sel0n sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
XNI3 sel0n sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XPI4 moden mode vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
XNI4 moden mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XNT1 u q2 sel0n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate
XPT1 u q2n sel0n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass gate
XNT2 u q2n b1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate
XPT2 u q2 b1n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass gate
XNT3 dm q1 moden vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate
XPT3 dm q1n moden vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass gate
XNT4 dm q1n u vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate
XPT4 dm q1 u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass gate

* mode flop: sel0 at the reload, the caught sel1 next, then held
XPMA a5 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XPMB x5 dm a5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two-high stack
XNMA x5 dm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPMC y5 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge
XNMB y5 x5 d5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XNMC d5 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 500 MHz clock
XPMD mode y5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the prescaler gate
XNMD mode y5 e5 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the prescaler gate
XNME e5 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the prescaler gate

* fb driver, rising at the reload
XO q2 out vdd vss fb_driver

* wire loads
XCW1 clk vss cparasitic c=5f
XCW3 mode vss cparasitic c=3f
.ends modulus_counter

* fb driver and its wire, also used by the phase-domain loop benches to drive fb
.subckt fb_driver q2 out vdd vss
XPO out q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ detector and MASH clock
XNO out q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ detector and MASH clock
XCW2 out vss cparasitic c=5f
.ends fb_driver
