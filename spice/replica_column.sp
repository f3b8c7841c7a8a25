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

* selected cells, k = 11
* se fires once rbl has fallen a PMOS threshold below vddp, and the read
* bitline moves further during the se stage's own rise, which does not
* track the cell. Eleven cells trip se 0.10 ns (ff) to 0.25 ns (ss) after
* the word line, for a mean differential of 212 to 294 mV over the five
* corners (30 samples each); at nominal, eight cells gave 256 to 348 mV
* and twelve 196 to 273 mV. The replica's own current spread falls by the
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

* unselected cells, access gates at vss
* They load rbl with the drain junctions and leakage of the other cells
* of a column.
Xoff11 rbl vss vddp vss replica_cell
Xoff12 rbl vss vddp vss replica_cell
Xoff13 rbl vss vddp vss replica_cell
Xoff14 rbl vss vddp vss replica_cell
Xoff15 rbl vss vddp vss replica_cell

* rwl gate load
* A word line carries 32 access gates. The eleven selected cells give 22,
* so one 2 um gate stands in for the other 10 and rwl rises with the word
* line it tracks.
Xrwl_load vss rwl vss vss sg13_lv_nmos w=2u l=0.13u ng=1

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
