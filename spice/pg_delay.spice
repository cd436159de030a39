* pg_delay

.subckt pg_delay vdd vss fire vbn vcn t1 t2 t3

* Three starved stages in series
xstage1 vdd vss fire vbn vcn t1 pg_delay_stage
xstage2 vdd vss t1 vbn vcn t2 pg_delay_stage
xstage3 vdd vss t2 vbn vcn t3 pg_delay_stage

* Load t3 with a dummy stage input, as t1 and t2 carry the next stage
xdummy vdd vss t3 vbn vcn spare pg_delay_stage

* Estimated wire loads, stage to stage about 10 um
Cwt1 t1 vss 1f
Cwt2 t2 vss 1f
Cwt3 t3 vss 1f
Cwspare spare vss 1f
.ends pg_delay
