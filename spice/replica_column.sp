* replica bitline column

.subckt replica_column rwl rbl pre_n vddp vss

* replica cell
* The bitcell's six devices with their shared-diffusion areas, so the read
* current and the drain load on rbl are a real cell's. qb is tied to vddp,
* which holds q low through the cell's own pull-down: a selected replica
* cell pulls rbl with one cell's read current, access and pull-down in
* series. The complement access device sits on vddp. The cell runs on
* vddp, so it holds no data and adds nothing to retention leakage.
.subckt replica_cell rbl rwl vddp vss
Xpu_q  q    vddp vddp vddp sg13_hv_pmos w=0.30u l=0.40u ng=1 as=0.057p ad=0.102p ps=0.68u pd=1.28u
Xpu_qb vddp q    vddp vddp sg13_hv_pmos w=0.30u l=0.40u ng=1 as=0.057p ad=0.102p ps=0.68u pd=1.28u
Xpd_q  q    vddp vss  vss  sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.0855p ps=0.83u pd=0.83u
Xpd_qb vddp q    vss  vss  sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.0855p ps=0.83u pd=0.83u
Xax_q  rbl  rwl  q    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.038p ad=0.038p ps=0.58u pd=0.58u
Xax_qb vddp rwl  vddp vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.038p ad=0.038p ps=0.58u pd=0.58u
.ends replica_cell

* selected cells, k = 16
* se fires once rbl has fallen a PMOS threshold below vddp, and the read
* bitline moves further during the se stage's own rise, which does not
* track the cell. se carries 18.3 fF of wire in each of the 16 columns, and
* the se stage's rise now takes most of the time from rbl's trip to se, so
* the cell count moves the differential little: on the drawn replica column
* and timing block at nominal, fifteen cells gave 248 to 348 mV over the five
* corners and sixteen 244 to 344 mV. With all sixteen on rwl, rwl carries a
* word line's 32 access gates. The replica's own current spread falls by the
* square root of k.
Xsel0 rbl rwl vddp vss replica_cell
Xsel1 rbl rwl vddp vss replica_cell
Xsel2 rbl rwl vddp vss replica_cell
Xsel3 rbl rwl vddp vss replica_cell
Xsel4 rbl rwl vddp vss replica_cell
Xsel5 rbl rwl vddp vss replica_cell
Xsel6 rbl rwl vddp vss replica_cell
Xsel7 rbl rwl vddp vss replica_cell
Xsel8 rbl rwl vddp vss replica_cell
Xsel9 rbl rwl vddp vss replica_cell
Xsel10 rbl rwl vddp vss replica_cell

Xsel11 rbl rwl vddp vss replica_cell
Xsel12 rbl rwl vddp vss replica_cell
Xsel13 rbl rwl vddp vss replica_cell
Xsel14 rbl rwl vddp vss replica_cell
Xsel15 rbl rwl vddp vss replica_cell

* rwl gate load
* The sixteen cells give rwl a word line's 32 access gates, so no device
* stands in for missing ones.

* precharge, as on a bitline
* The same 0.4 um pull-up as the column's, with the equaliser's 0.3 um to
* the vddp-held complement, so rbl is restored in the same time.
Xpre rbl pre_n vddp vddp sg13_lv_pmos w=0.4u l=0.13u ng=1
Xpeq rbl pre_n vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1

* sense amplifier input load
* One device of the input pair, drain and source at vddp as the amplifier's
* are while se is low, so rbl sees the gate overlap that bl sees.
Xsa_in vddp rbl vddp vss sg13_lv_nmos w=12u l=0.13u ng=8

* write driver drain load
* The enable device of a write stack, held off.
Xwr_en rbl vss wr_node vss sg13_lv_nmos w=1u l=0.13u ng=1
Xwr_data wr_node vddp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends replica_column
