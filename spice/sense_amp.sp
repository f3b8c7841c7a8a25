* sense amplifier

.subckt sense_amp bl blb se iso q vddp vss

* tail switch
* Narrow enough that the input pair integrates at a low overdrive. 2.5 um gives
* q 0.44 ns after se at ss, where 2 um gave 0.46 ns, and 3 um adds 0.8 mV of
* offset at ff. Every amplifier's tail loads se.
xtail tail se vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* input pair
* NMOS, because the bitlines sit near vddp. At minimum length the threshold is
* about 0.1 V above that of the latch NMOS, so the pair leaves saturation later.
* 12 um x 0.13 um (1.56 um2) gives 4.4 mV sigma of threshold for the pair,
* which with the length spread makes about 5 of the 7.7 mV of offset at ff.
xin1 p1 bl tail vss sg13_lv_nmos w=12u l=0.13u ng=8
xin2 p2 blb tail vss sg13_lv_nmos w=12u l=0.13u ng=8

* cross-coupled latch
* The NMOS threshold mismatch reaches the input at about 0.7 times, so 3 um x
* 0.25 um gives 4.5 mV at ff. Wider NMOS couple p1 onto o2 more and gain
* little. With o1 and o2 held through integration the PMOS add only 1 mV, so
* they are kept small to load o1 and o2 lightly.
xln1 o1 o2 p1 vss sg13_lv_nmos w=3u l=0.25u ng=2
xln2 o2 o1 p2 vss sg13_lv_nmos w=3u l=0.25u ng=2
xlp1 o1 o2 vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=2
xlp2 o2 o1 vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=2

* reset of the p nodes while se is low
* No charge from the last decision is left under the input pair. Small, since
* they load se and a cycle leaves nanoseconds for it.
xpp1 p1 se vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xpp2 p2 se vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1

* late release of o1 and o2
* The o nodes are held at vddp for one inverter pair after se. Meanwhile the p
* nodes spread to about three times the input, and the latch NMOS cannot couple
* the faster p node onto the opposite o node, which first drove the latch the
* wrong way. A longer hold lets the tail pull the pair into triode, and
* inverters of L = 0.25 um raised the offset at ff by a third.
xdl1n se_b se vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdl1p se_b se vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xdl2n se_late se_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdl2p se_late se_b vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xpo1 o1 se_late vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
xpo2 o2 se_late vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1

* output inverters
* Only these two identical inverters hang on o1 and o2. Gates of the output
* latch placed there loaded o1 and o2 by an amount that depended on the stored
* bit, which gave 8 mV of hysteresis at tt. The strong NMOS sets a low trip
* point, so only a node that has regenerated fires its side. At the flip point
* s and r never stand above 0.35 of the rail together.
xs1n s o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xs1p s o1 vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xr1n r o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xr1p r o2 vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

* output set and reset
* Stronger than the latch devices they oppose, so either side flips the latch
* at once.
xbns qb s vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xqnr q r vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* output latch, holds q after se falls
* The q pull-up is two series 4 um devices, because q rising waits for this
* stack to charge the output load.
xkqn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkqi qp iso vddp vddp sg13_lv_pmos w=4u l=0.13u ng=1
xkqp q qb qp vddp sg13_lv_pmos w=4u l=0.13u ng=1
xkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkbp qb q vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1

* isolation reset
* iso stays on vdd, so this holds q at 0 even with vddp off, and xkqi cuts the
* pull-up of q so that the two never fight.
xqni q iso vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends sense_amp
