* fusret access timing

* inverter, sized by caller
.subckt timing_inv a y vddp vss wn=0.3u wp=0.6u l=0.13u
Xn y a vss vss sg13_lv_nmos w={wn} l={l}
Xp y a vddp vddp sg13_lv_pmos w={wp} l={l}
.ends timing_inv

* two-input nand
.subckt timing_nand2 a b y vddp vss wn=0.6u wp=0.6u
Xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
Xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
Xpa y a vddp vddp sg13_lv_pmos w={wp} l=0.13u
Xpb y b vddp vddp sg13_lv_pmos w={wp} l=0.13u
.ends timing_nand2

* three-input nand
.subckt timing_nand3 a b c y vddp vss wn=0.9u wp=0.6u
Xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u
Xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u
Xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u
Xpa y a vddp vddp sg13_lv_pmos w={wp} l=0.13u
Xpb y b vddp vddp sg13_lv_pmos w={wp} l=0.13u
Xpc y c vddp vddp sg13_lv_pmos w={wp} l=0.13u
.ends timing_nand3

* delay pair, long channel
* L = 0.5 um gives about 0.26 ns a pair at tt and tracks the cell's
* lv devices over process, so se placement follows the read current.
.subckt timing_pair a y vddp vss l=0.5u
X1 a m vddp vss timing_inv wn=0.3u wp=0.6u l={l}
X2 m y vddp vss timing_inv wn=0.3u wp=0.6u l={l}
.ends timing_pair

.subckt timing clk_acc wr pre_n wl_en se wr_en vddp vss

* input buffer
Xin1 clk_acc start_n vddp vss timing_inv wn=0.6u wp=1.2u
Xin2 start_n start vddp vss timing_inv wn=1.2u wp=2.4u
Xwr1 wr wr_b vddp vss timing_inv

* decode wait, one pair
* The registered address settles and predecodes within about 0.3 ns of
* clk_acc, so the word-line enable follows one pair later.
Xd1 start tap1 vddp vss timing_pair

* bitline development, one shorter pair
* Placed for the bitline margin on the extracted column. L = 0.40 um left
* 200 mV mean at ss against 34 mV sigma at fs, a margin of 5.5 offset sigma;
* 0.45 um gives 272 mV and 36 mV (30 samples each). The differential falls
* steeply for shorter pairs because the word line is still rising.
Xd3 tap1 tap2 vddp vss timing_pair l=0.45u

* sense and latch, three pairs
* Sets the end of the word-line pulse: four pairs in all, which a write
* at ss, 0 C needs to flip the cell through the weak hv pull-up.
Xd5 tap2 d5 vddp vss timing_pair
Xd6 d5 d6 vddp vss timing_pair
Xd7 d6 tap3 vddp vss timing_pair
Xend tap3 tap3_b vddp vss timing_inv wn=0.6u wp=1.2u

* precharge release: 16 precharge units and 7.5 fF of wire
Xpre1 start tap3_b pre_b vddp vss timing_nand2 wn=1.2u wp=1.2u
Xpre2 pre_b pre_n vddp vss timing_inv wn=2u wp=6u

* read word line ends at se
* The latch has the differential once se rises, so the cell stops pulling
* the bitline there rather than at tap3, which keeps the read swing small.
Xcut tap2 wr_b cut_b vddp vss timing_nand2 wn=0.6u wp=0.6u

* word-line enable into the decoder's 16 nand gates
Xwle1 tap1 tap3_b cut_b wle_b vddp vss timing_nand3 wn=1.35u wp=0.9u
Xwle2 wle_b wl_en vddp vss timing_inv wn=1u wp=2u

* sense enable: 16 latch tails and 7.5 fF of wire, reads only
Xse1 tap2 tap3_b wr_b se_b vddp vss timing_nand3 wn=1.5u wp=1u
Xse2 se_b se vddp vss timing_inv wn=3u wp=6u

* write enable into 16 write drivers
Xwe1 tap1 tap3_b wr we_b vddp vss timing_nand3 wn=1.5u wp=1u
Xwe2 we_b wr_en vddp vss timing_inv wn=2u wp=4u

.ends timing
