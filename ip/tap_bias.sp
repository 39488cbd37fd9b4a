.subckt tap_bias in pre0 pre1 pre2 post0 post1 post2 post3 outpre outmain outpost vdd vddl gnd

* input diode
xmin in in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 32 units, shared with the keeper mirrors

* cascode bias
* the unit drains sit one quarter-density unit vsg below vdd, close to the input vsg for
* ratio accuracy, while leaving the cascodes in saturation with an output pin at 1.4 V
xmbiasunit sink_ref in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit current
xmsinkref sink_ref sink_ref gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, low mismatch
xmsink cascode sink_ref gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmsinkref
xmlevel level level vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ quarter density of a unit
xmreplica cascode cascode level vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit cascode

* fixed main units
xmunitmain unit_main in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ten units never steered
xmcascmain outmain cascode unit_main vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, low saturation voltage

* pre units
xmunitpre0 unit_pre0 in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
xmcascpre0 drain_pre0 cascode unit_pre0 vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit cascode
xmonpre0 outpre high_pre0 drain_pre0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small drop
xmoffpre0 outmain low_pre0 drain_pre0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmonpre0
xmunitpre1 unit_pre1 in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units
xmcascpre1 drain_pre1 cascode unit_pre1 vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two unit cascodes
xmonpre1 outpre high_pre1 drain_pre1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmoffpre1 outmain low_pre1 drain_pre1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmunitpre2 unit_pre2 in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four units
xmcascpre2 drain_pre2 cascode unit_pre2 vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four unit cascodes
xmonpre2 outpre high_pre2 drain_pre2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmoffpre2 outmain low_pre2 drain_pre2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units

* post units
xmunitpost0 unit_post0 in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
xmcascpost0 drain_post0 cascode unit_post0 vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit cascode
xmonpost0 outpost high_post0 drain_post0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small drop
xmoffpost0 outmain low_post0 drain_post0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmonpost0
xmunitpost1 unit_post1 in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units
xmcascpost1 drain_post1 cascode unit_post1 vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two unit cascodes
xmonpost1 outpost high_post1 drain_post1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmoffpost1 outmain low_post1 drain_post1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmunitpost2 unit_post2 in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four units
xmcascpost2 drain_post2 cascode unit_post2 vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four unit cascodes
xmonpost2 outpost high_post2 drain_post2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmoffpost2 outmain low_post2 drain_post2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmunitpost3 unit_post3 in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units
xmcascpost3 drain_post3 cascode unit_post3 vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ eight unit cascodes
xmonpost3 outpost high_post3 drain_post3 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmoffpost3 outmain low_post3 drain_post3 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units

* level shifters
xshiftpre0 pre0 high_pre0 low_pre0 vdd vddl gnd tap_bias_shift
xshiftpre1 pre1 high_pre1 low_pre1 vdd vddl gnd tap_bias_shift
xshiftpre2 pre2 high_pre2 low_pre2 vdd vddl gnd tap_bias_shift
xshiftpost0 post0 high_post0 low_post0 vdd vddl gnd tap_bias_shift
xshiftpost1 post1 high_post1 low_post1 vdd vddl gnd tap_bias_shift
xshiftpost2 post2 high_post2 low_post2 vdd vddl gnd tap_bias_shift
xshiftpost3 post3 high_post3 low_post3 vdd vddl gnd tap_bias_shift

.ends tap_bias
