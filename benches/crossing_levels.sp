* Model parameters: photodiode start levels for the crossing sweep

* Included by scripts/model_parameters.py after the models and the cells. A copy of M_AMP carrying I_LOAD, its
* source swept over the ramp's span, sits with its gate near the photodiode level that crosses at that line level.
* The script starts the sweep's and the reset copies' photodiodes from these levels.

vsupply vdd 0 {vdd}

* Replica of M_AMP at I_LOAD
ireplica vdd gate 0.15u
xreplica gate gate source 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsource source 0 0.3

.control
set numdgt = 10
set wr_singlescale
set wr_vecnames
dc vsource 0.1 0.5 0.005
wrdata crossing_levels.txt v(gate)
.endc
