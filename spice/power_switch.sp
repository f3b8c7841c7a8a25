* fusret power switches

.subckt power_switch vdd vret vdda vddp ha_n hr_n hp_n hp2_n

* array header, vdd to vdda
* Carries write and leakage current only (reads discharge bitlines, not
* vdda); 40 um keeps vdda within a few mV of vdd at ss, 0 C.
Xarray vdda ha_n vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4

* retention header, vret to vdda, n-well on vdda
* The well sits on vdda so that in active mode its drain junction to vret
* is reverse biased. 20 um holds the drop under 10 mV for 0.5 uA of cell
* leakage at ff, 85 C with its gate at 0 V and only 0.73 V of drive.
Xret vdda hr_n vret vdda sg13_hv_pmos w=20u l=0.45u ng=2

* periphery header, first finger
* Small, so that the first step of the wake charges vddp and the
* decoupling from 0 V with a bounded inrush.
Xper1 vddp hp_n vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2

* periphery header, main fingers
* The sense-window droop is mostly the drop across this header while se fires, not
* the charge taken from the decoupling. With the resized sense amplifier, at ff, 85 C
* 1000 um at 0.45 um gave 6.0%, 1600 um at 0.45 um 4.4% and 1400 um at the minimum
* hv length 4.3% against the 5% budget. Its leakage in retention flows into the
* unpowered periphery, not into the array rail.
Xper2 vddp hp2_n vdd vdd sg13_hv_pmos w=1400u l=0.40u ng=140

.ends power_switch
