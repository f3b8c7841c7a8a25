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

.subckt timing clk_acc wr rbl pre_n wl_en se wr_en vddp vss

* input buffer
Xin1 clk_acc start_n vddp vss timing_inv wn=0.6u wp=1.2u
Xin2 start_n start vddp vss timing_inv wn=1.2u wp=2.4u
Xwr1 wr wr_b vddp vss timing_inv

* decode wait, one pair
* The registered address settles and predecodes within about 0.3 ns of
* clk_acc, so the word-line enable follows one pair later.
Xd1 start tap1 vddp vss timing_pair

* word-line pulse, four pairs
* Sets the end of a write's word line and the precharge release, which a
* write at ss, 0 C needs to flip the cell through the weak hv pull-up.
* Reads end earlier, at se. The first pair keeps the 0.45 um it had when it
* placed se, so the write pulse and the precharge release stay as long as
* the writes that the macro bench checks at every corner.
Xd3 tap1 tap2 vddp vss timing_pair l=0.45u
Xd5 tap2 d5 vddp vss timing_pair
Xd6 d5 d6 vddp vss timing_pair
Xd7 d6 tap3 vddp vss timing_pair
Xend tap3 tap3_b vddp vss timing_inv wn=0.6u wp=1.2u

* precharge release: 16 precharge units, the replica's and 19 fF of wire
Xpre1 start tap3_b pre_b vddp vss timing_nand2 wn=1.2u wp=1.2u
Xpre2 pre_b pre_n vddp vss timing_inv wn=2u wp=6u

* read window, low from clk_acc to tap3 on reads
Xwin tap3_b wr_b window_b vddp vss timing_nand2 wn=2u wp=2u

* sense enable from the replica bitline, reads only
* One NOR stage drives the 16 latch tails and 293 fF of wire straight from
* rbl, because every gate between rbl and se adds bitline swing that does
* not track the cell: a trip inverter, a nand and a driver took 0.17 ns
* from rbl crossing 0.7 V at tt, 0.3 V of the read bitline. se rises once
* rbl falls a PMOS threshold below vddp. The window device sits at vddp,
* so the rbl device, which switches last, is next to se. Most of the load
* is se's own wire down every column to its latch tail (18.3 fF a column
* in the drawn column's extraction). 48 um and 64 um raise se in 138 ps
* (10 to 90%) at tt. On the drawn replica column and timing block they
* leave 244 to 344 mV at nominal over the corners; 24 um and 32 um, sized
* for 12 fF of wire, spread the schematic's differential over 265 to 355 mV,
* and 72 um and 96 um load rbl and their own drains so much that the drawn
* blocks gave 262 to 346 mV. se takes about 116 ps at tt from rbl's trip to
* half vddp, which does not track the cell. The 0.5 um rbl pull-down only
* holds se low before the trip and gives way to the PMOS. The window
* pull-down clears se at the end of the read and holds it low through
* writes, when rbl falls too.
Xse_pw se_m window_b vddp vddp sg13_lv_pmos w=64u l=0.13u ng=32
Xse_pr se rbl se_m vddp sg13_lv_pmos w=48u l=0.13u ng=24
Xse_nr se rbl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xse_nw se window_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xse_inv se se_b vddp vss timing_inv wn=0.6u wp=0.6u

* word-line enable into the decoder's 17 nand gates
* A read's word line ends at se, so the cell stops pulling the bitline once
* the latch has the differential.
Xwle1 tap1 tap3_b se_b wle_b vddp vss timing_nand3 wn=1.35u wp=0.9u
Xwle2 wle_b wl_en vddp vss timing_inv wn=1u wp=2u

* write enable into 16 write drivers
Xwe1 tap1 tap3_b wr we_b vddp vss timing_nand3 wn=1.5u wp=1u
Xwe2 we_b wr_en vddp vss timing_inv wn=2u wp=4u

.ends timing
