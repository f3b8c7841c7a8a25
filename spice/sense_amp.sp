* sense amplifier

.subckt sense_amp bl blb se iso q vddp vss

* tail switch
* Wide and short, so the tail falls within 40 ps of se at ss.
xtail tail se vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* input pair
* NMOS, because the bitlines sit near vddp. Avt of sg13_lv_nmos is 3.9 mV um,
* so 4 um x 0.25 um (1 um2) gives 5.5 mV sigma for the pair. The short, wide
* shape keeps the decision fast for the same area. Note that with the inputs
* at vddp the pair integrates with a gain near 1, so the latch devices below
* reach the input almost undivided.
xin1 p1 bl tail vss sg13_lv_nmos w=4u l=0.25u ng=4
xin2 p2 blb tail vss sg13_lv_nmos w=4u l=0.25u ng=4

* cross-coupled latch
* The NMOS are twice minimum length for matching. The PMOS are wide so that
* they catch o1 and o2 early: at ff, 85 C both nodes otherwise dipped far
* enough to fire s and r together, and the output latch then decided at
* random.
xln1 o1 o2 p1 vss sg13_lv_nmos w=1u l=0.25u ng=1
xln2 o2 o1 p2 vss sg13_lv_nmos w=1u l=0.25u ng=1
xlp1 o1 o2 vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1
xlp2 o2 o1 vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1

* reset of internal nodes while se is low
* The p nodes are reset as well, so no charge from the last decision is left
* under the input pair. Small, since a cycle leaves nanoseconds for it.
xpo1 o1 se vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xpo2 o2 se vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xpp1 p1 se vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xpp2 p2 se vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters
* Only these two identical inverters hang on o1 and o2. Gates of the output
* latch placed there loaded o1 and o2 by an amount that depended on the stored
* bit, which gave 8 mV of hysteresis at tt. The strong NMOS sets a low trip
* point, so only a node that has regenerated fires its side.
xs1n s o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1p s o1 vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xr1n r o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xr1p r o2 vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1

* output set and reset
* Stronger than the latch devices they oppose, so either side flips the latch
* at once.
xbns qb s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xqnr q r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* output latch, holds q after se falls
* The q pull-up is two series 3 um devices, because q rising waits for this
* stack to charge the output load.
xkqn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkqi qp iso vddp vddp sg13_lv_pmos w=3u l=0.13u ng=1
xkqp q qb qp vddp sg13_lv_pmos w=3u l=0.13u ng=1
xkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkbp qb q vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1

* isolation reset
* iso stays on vdd, so this holds q at 0 even with vddp off, and xkqi cuts the
* pull-up of q so that the two never fight.
xqni q iso vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends sense_amp
