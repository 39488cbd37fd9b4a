.subckt cml_mux2 ap an bp bn ckp ckn outp outn bias vdd gnd

* clock followers
xqfp vdd ckp ckfp gnd npn13G2 Nx=1 $ about 0.2 mA into six clock pairs
xqfn vdd ckn ckfn gnd npn13G2 Nx=1 $ about 0.2 mA into six clock pairs
xrfp ckfp gnd gnd rppd w=1u l=30u $ 7.9 kohm pull-down
xrfn ckfn gnd gnd rppd w=1u l=30u $ 7.9 kohm pull-down
cfp ckfp gnd 10f $ estimate, clock route to six pairs
cfn ckfn gnd 10f $ estimate, clock route to six pairs

* The degenerated clock pairs leak a few uA into the idle pair, so no device is
* fully off. A bleed on each pair emitter raises that to 10 to 20 uA and holds
* the idle node a few Vt from the running one. The idle devices then keep 0.4 V
* Vce at the hot corner, and the node dumps little charge into the outputs at
* the next edge. The loads of each latch hang from a shift resistor, 70 mV in
* the masters and 95 mV in the rest, so that no device sees its base more than
* about 0.2 V above its collector.

* master a, transparent while ck high
* the idle input pair of a holding master steers its bleed against the held bit, so that bleed
* is 15 uA (20 uA lost the bit with ss devices, bcs loads and 105 C)
xrmac vdd mac gnd rppd w=1u l=1.11u $ 70 mV shift at 0.2 mA
xrmap mac map gnd rppd w=1u l=2.19u $ 120 mV swing
xrman mac man gnd rppd w=1u l=2.19u $ 120 mV swing
xqma1 man ap mat gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqma2 map an mat gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqma3 man map mah gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqma4 map man mah gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqma5 mat ckfp mae5 gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqma6 mah ckfn mae6 gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xrma5 mae5 mas gnd rppd w=1u l=2.66u $ 150 mV degeneration, tail headroom at hot
xrma6 mae6 mas gnd rppd w=1u l=2.66u $ 150 mV degeneration, tail headroom at hot
xrmat mat mas gnd rppd w=0.5u l=129u $ 60 kohm, about 15 uA bleed, holds against the data
xrmah mah mas gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xmma mas bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units
cmap map gnd 4f $ estimate, route to slave a
cman man gnd 4f $ estimate, route to slave a

* slave a, transparent while ck low
xrsac vdd sac gnd rppd w=1u l=0.99u $ 95 mV shift at 0.3 mA
xrsap sac sap gnd rppd w=1u l=1.79u $ 150 mV swing into the selector
xrsan sac san gnd rppd w=1u l=1.79u $ 150 mV swing into the selector
xqsa1 san map sat gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqsa2 sap man sat gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqsa3 san sap sah gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqsa4 sap san sah gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqsa5 sat ckfn sae5 gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqsa6 sah ckfp sae6 gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xrsa5 sae5 sas gnd rppd w=1u l=1.69u $ 150 mV degeneration, tail headroom at hot
xrsa6 sae6 sas gnd rppd w=1u l=1.69u $ 150 mV degeneration, tail headroom at hot
xrsat sat sas gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xrsah sah sas gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xmsa sas bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three units
csap sap gnd 4f $ estimate, route to the selector
csan san gnd 4f $ estimate, route to the selector

* master b, transparent while ck high, sized as master a
xrmbc vdd mbc gnd rppd w=1u l=1.11u $ 70 mV shift at 0.2 mA
xrmbp mbc mbp gnd rppd w=1u l=2.19u $ 120 mV swing
xrmbn mbc mbn gnd rppd w=1u l=2.19u $ 120 mV swing
xqmb1 mbn bp mbt gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqmb2 mbp bn mbt gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqmb3 mbn mbp mbh gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqmb4 mbp mbn mbh gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqmb5 mbt ckfp mbe5 gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqmb6 mbh ckfn mbe6 gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xrmb5 mbe5 mbs gnd rppd w=1u l=2.66u $ 150 mV degeneration, tail headroom at hot
xrmb6 mbe6 mbs gnd rppd w=1u l=2.66u $ 150 mV degeneration, tail headroom at hot
xrmbt mbt mbs gnd rppd w=0.5u l=129u $ 60 kohm, about 15 uA bleed, holds against the data
xrmbh mbh mbs gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xmmb mbs bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units
cmbp mbp gnd 4f $ estimate, route to slave b
cmbn mbn gnd 4f $ estimate, route to slave b

* slave b, transparent while ck low
* Slave b holds while master b tracks, so its idle pair steers the bleed against the held bit.
* With 120 mV it stopped regenerating at ss devices with bcs loads and 105 C and held 45 mV.
xrsbc vdd sbc gnd rppd w=1u l=1.65u $ 95 mV shift at 0.2 mA
xrsbp sbc sbp gnd rppd w=1u l=2.84u $ 150 mV swing, holds against the bleed
xrsbn sbc sbn gnd rppd w=1u l=2.84u $ 150 mV swing, holds against the bleed
xqsb1 sbn mbp sbt gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqsb2 sbp mbn sbt gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqsb3 sbn sbp sbh gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqsb4 sbp sbn sbh gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqsb5 sbt ckfn sbe5 gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xqsb6 sbh ckfp sbe6 gnd npn13G2 Nx=1 $ 0.2 mA, smallest device
xrsb5 sbe5 sbs gnd rppd w=1u l=2.66u $ 150 mV degeneration, tail headroom at hot
xrsb6 sbe6 sbs gnd rppd w=1u l=2.66u $ 150 mV degeneration, tail headroom at hot
xrsbt sbt sbs gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xrsbh sbh sbs gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xmsb sbs bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units
csbp sbp gnd 4f $ estimate, route to the delay latch
csbn sbn gnd 4f $ estimate, route to the delay latch

* delay latch b, transparent while ck high
xrdbc vdd dbc gnd rppd w=1u l=0.99u $ 95 mV shift at 0.3 mA
xrdbp dbc dbp gnd rppd w=1u l=1.79u $ 150 mV swing into the selector
xrdbn dbc dbn gnd rppd w=1u l=1.79u $ 150 mV swing into the selector
xqdb1 dbn sbp dbt gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqdb2 dbp sbn dbt gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqdb3 dbn dbp dbh gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqdb4 dbp dbn dbh gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqdb5 dbt ckfp dbe5 gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xqdb6 dbh ckfn dbe6 gnd npn13G2 Nx=1 $ 0.3 mA, smallest device
xrdb5 dbe5 dbs gnd rppd w=1u l=1.69u $ 150 mV degeneration, tail headroom at hot
xrdb6 dbe6 dbs gnd rppd w=1u l=1.69u $ 150 mV degeneration, tail headroom at hot
xrdbt dbt dbs gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xrdbh dbh dbs gnd rppd w=0.5u l=86u $ 45 kohm, about 20 uA bleed
xmdb dbs bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three units
cdbp dbp gnd 4f $ estimate, route to the selector
cdbn dbn gnd 4f $ estimate, route to the selector

* selector, a while ck high
* The clock pair is degenerated so that its common emitter dips less at the
* crossing. The charge that dip draws from the sink drains is missing from the
* output and was the largest glitch source.
xrop vdd outp gnd rppd w=1u l=1.81u $ 530 ohm, 0.3 V swing at 0.56 mA
xron vdd outn gnd rppd w=1u l=1.81u $ 530 ohm, 0.3 V swing at 0.56 mA
xqxa1 outn sap xa gnd npn13G2 Nx=1 $ 0.6 mA, smallest device
xqxa2 outp san xa gnd npn13G2 Nx=1 $ 0.6 mA, smallest device
xqxb1 outn dbp xb gnd npn13G2 Nx=1 $ 0.6 mA, smallest device
xqxb2 outp dbn xb gnd npn13G2 Nx=1 $ 0.6 mA, smallest device
xqxa xa ckfp xea gnd npn13G2 Nx=1 $ 0.6 mA, smallest device
xqxb xb ckfn xeb gnd npn13G2 Nx=1 $ 0.6 mA, smallest device
xrxa xea xs gnd rppd w=1u l=0.9u $ 180 mV degeneration
xrxb xeb xs gnd rppd w=1u l=0.9u $ 180 mV degeneration
xrxab xa xb gnd rppd w=0.5u l=22u $ 11.5 kohm, about 12 uA through the idle pair
xmx xs bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ six units
cop outp gnd 20f $ estimate, route to the retimer input
con outn gnd 20f $ estimate, route to the retimer input
.ends cml_mux2
