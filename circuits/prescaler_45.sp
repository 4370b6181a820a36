* Divide by 4 or 5 in true single-phase clock logic
.subckt prescaler_45 clk mode out vdd vss

* first flop: q1 = nor(q2, q3 and mode), the gate merged into its input latch
* In every input stage the clocked PMOS sits next to x, so the stack's inner nodes stay off x while
* the clock is high. With it at the supply end, q3 falling just after the edge shared the stack's
* charge onto x1 and lifted it to 0.57 V, and the second stage took a 1 during a long high phase.
* The prescaler then divided by 4 with mode high, at ff, 125 C and 1.26 V from a 3.5 GHz tank down.
XP1A a1 q2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ three-high stack
XP1B b1 q3 a1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ three-high stack
XP1C b1 mode a1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ three-high stack
XP1D x1 clk b1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ three-high stack, clocked next to x1
XN1A x1 q2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN1B x1 q3 c1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN1C c1 mode vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XP1E y1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ precharge
XN1D y1 x1 d1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN1E d1 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XP1F q1 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN1F q1 y1 e1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN1G e1 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow

* second flop: q2b = not q1
XP2A a2 q1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two-high stack
XP2B x2 clk a2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two-high stack, clocked next to x2
XN2A x2 q1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XP2C y2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ precharge
XN2B y2 x2 d2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN2C d2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XP2D q2b y2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN2D q2b y2 e2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN2E e2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow

* third flop: q3 = q2 delayed
XP3A a3 q2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two-high stack
XP3B x3 clk a3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two-high stack, clocked next to x3
XN3A x3 q2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XP3C y3 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ precharge
XN3B y3 x3 d3 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN3C d3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XP3D q3 y3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN3D q3 y3 e3 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow
XN3E e3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2.4 GHz at slow

* q2 for the first flop, then the counter clock
* The counter clock is buffered off q2, never off q2b: loading q2b slowed the
* divide-by-4 loop until it failed at 2.2 GHz at the slow corner.
XP4 q2 q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ light load on q2b
XN4 q2 q2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on q2b
XP5 q2c q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ taper
XN5 q2c q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ taper
XP6 out q2c vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ five counter clock inputs
XN6 out q2c vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ five counter clock inputs

.ends prescaler_45
