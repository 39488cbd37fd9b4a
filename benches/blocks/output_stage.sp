output stage unit bench
.param high={vdd-0.88} low={vdd-1.18}

* supplies, with a meter on the block
vvdd vdd 0 {vdd}
vblock vdd block_vdd 0

xdut prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn block_vdd 0 output_stage
xpadp padp vdd 0 pad
xpadn padn vdd 0 pad

* tap bias input diode and the typical currents, recalibrated below for the corner
xmtap ibkeep ibkeep vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iin ibkeep 0 167u
ipre vdd ibpre 5.22u
imain vdd ibmain 109.6u
ipost vdd ibpost 52.2u
isinkdac ibsink 0 25.2u

* copy of the termination for the calibration
ireplica 0 replica 1m
xrreplica replica 0 0 rsil w=10u l=64.56u

* channel
* The lines set fewer breakpoints than by default, and gear integration is used below, because
* the default settings collapse the time step once the wake transient reaches the far end.
tlinep padp 0 farp 0 z0=50 td=2n rel=10 abs=10
tlinen padn 0 farn 0 z0=50 td=2n rel=10 abs=10
ccouplep farp loadp 10n
ccouplen farn loadn 10n
rloadp loadp 0 50
rloadn loadn 0 50

* predriver, balanced until 0.5 ns so that the coupling capacitors start at the mean pad level
* pre leads main by one bit and post trails it
vbitpre bitpre 0 pwl(
+ 0p 0.5 500p 0.5 525p 1 700p 1 725p 0 900p 0 925p 1 1000p 1 1025p 0 1100p 0 1125p 1 1200p 1
+ 1225p 0 1300p 0 1325p 1 1400p 1 1425p 0 1500p 0 1525p 1 2200p 1 2225p 0 2800p 0 2825p 1
+ 2900p 1 2925p 0 3400p 0 3425p 1 3600p 1 3625p 0 4000p 0 4025p 1 4100p 1 4125p 0 4200p 0
+ 4225p 1 4300p 1 4325p 0 4600p 0 4625p 1 5000p 1 5025p 0 5200p 0 5225p 1 5300p 1 5325p 0
+ 5600p 0 5625p 1 5700p 1 5725p 0 5800p 0 5825p 1 6000p 1 6025p 0 6200p 0 6225p 1 6500p 1
+ 6525p 0 6600p 0 6625p 1 6700p 1 6725p 0 6800p 0 6825p 1 6900p 1 6925p 0 7100p 0 7125p 1
+ 7600p 1 7625p 0 7700p 0 7725p 1 7800p 1 7825p 0 8200p 0 8225p 1 8500p 1 8525p 0 8800p 0
+ 8825p 1 8900p 1 8925p 0 9100p 0 9125p 1 9200p 1 9225p 0 9400p 0 9425p 1 9600p 1 9625p 0
+ 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10100p 1 10125p 0 10200p 0 10225p 1
+ 10400p 1 10425p 0 10500p 0 10525p 1 10900p 1 10925p 0 11000p 0 11025p 1 11200p 1 11225p 0
+ 11500p 0 11525p 1 11700p 1 11725p 0 11800p 0 11825p 1 11900p 1 11925p 0 12100p 0 12125p 1
+ 12200p 1 12225p 0 12300p 0 12325p 1 12600p 1 12625p 0 12700p 0 12725p 1 13000p 1 13025p 0
+ 13200p 0 13225p 1 13400p 1 13425p 0 13600p 0 13625p 1 13700p 1 13725p 0 13800p 0 13825p 1
+ 13900p 1 13925p 0 14000p 0 14025p 1 14100p 1 14125p 0 14200p 0 14225p 1 14900p 1 14925p 0
+ 15500p 0 15525p 1 15600p 1 15625p 0 16100p 0 16125p 1 16300p 1 16325p 0 16700p 0 16725p 1
+ 16800p 1 16825p 0 16900p 0 16925p 1 17000p 1 17025p 0 17300p 0 17325p 1 17700p 1 17725p 0
+ 17900p 0 17925p 1 18000p 1 18025p 0 18300p 0 18325p 1 18400p 1 18425p 0 18500p 0 18525p 1
+ 18700p 1 18725p 0 18900p 0 18925p 1 19200p 1 19225p 0 19300p 0 19325p 1 19400p 1 19425p 0
+ 19500p 0 19525p 1 19600p 1 19625p 0 19800p 0 19825p 1 20300p 1 20325p 0 20400p 0 20425p 1
+ 20500p 1 20525p 0 20900p 0 20925p 1 21200p 1 21225p 0 21500p 0 21525p 1 21600p 1 21625p 0
+ 21800p 0 21825p 1 21900p 1 21925p 0 22100p 0 22125p 1 22300p 1 22325p 0 22400p 0 22425p 1
+ 22600p 1 22625p 0 22700p 0 22725p 1 22800p 1 22825p 0 22900p 0 22925p 1 23100p 1 23125p 0
+ 23200p 0 23225p 1 23600p 1 23625p 0 23700p 0 23725p 1 23900p 1 23925p 0 24200p 0 24225p 1
+ 24400p 1 24425p 0 24500p 0 24525p 1 24600p 1 24625p 0 24800p 0 24825p 1 24900p 1 24925p 0
+ 25000p 0 25025p 1 25300p 1 25325p 0 25400p 0 25425p 1 25700p 1 25725p 0 25900p 0 25925p 1
+ 26100p 1 26125p 0 26300p 0 26325p 1 26400p 1 26425p 0 26500p 0 26525p 1 26600p 1 26625p 0
+ 26700p 0 26725p 1 26800p 1 26825p 0 26900p 0 26925p 1 27600p 1 27625p 0 28200p 0 28225p 1
+ 28300p 1 28325p 0 28800p 0 28825p 1 29000p 1 29025p 0 29400p 0 29425p 1 29500p 1 29525p 0
+ 29600p 0 29625p 1 29700p 1 29725p 0 30000p 0 30025p 1 30400p 1 30425p 0 30600p 0 30625p 1
+ 30700p 1 30725p 0 31000p 0 31025p 1 31100p 1 31125p 0 31200p 0 31225p 1 31400p 1 31425p 0
+ 31600p 0 31625p 1 31900p 1 31925p 0 32000p 0 32025p 1 32100p 1 32125p 0 32200p 0 32225p 1
+ 32300p 1 32325p 0 32500p 0 32525p 1 33000p 1 33025p 0 33100p 0 33125p 1 33200p 1 33225p 0
+ 33600p 0 33625p 1 33900p 1 33925p 0 34200p 0 34225p 1 34300p 1 34325p 0 34500p 0 34525p 1
+ 34600p 1 34625p 0 34800p 0 34825p 1 35000p 1 35025p 0 35100p 0 35125p 1 35300p 1 35325p 0
+ 35400p 0 35425p 1 35500p 1 35525p 0 35600p 0 35625p 1 35800p 1 35825p 0 35900p 0 35925p 1
+ 36300p 1 36325p 0 36400p 0 36425p 1 36600p 1 36625p 0 36900p 0 36925p 1 37100p 1 37125p 0
+ 37200p 0 37225p 1 37300p 1 37325p 0 37500p 0 37525p 1 37600p 1 37625p 0 37700p 0 37725p 1
+ 38000p 1 38025p 0 38100p 0 38125p 1 38400p 1 38425p 0 38600p 0 38625p 1 38800p 1 38825p 0
+ 39000p 0 39025p 1 39100p 1 39125p 0 39200p 0 39225p 1 39300p 1 39325p 0 39400p 0 39425p 1
+ 39500p 1 39525p 0 39600p 0 39625p 1 40300p 1 40325p 0 40900p 0 40925p 1 41000p 1 41025p 0
+ 41500p 0 41525p 1 41700p 1 41725p 0 42100p 0 42125p 1 42200p 1 42225p 0 42300p 0 42325p 1
+ 42400p 1 42425p 0 42700p 0 42725p 1 43100p 1 43125p 0 43300p 0 43325p 1 43400p 1 43425p 0
+ 43700p 0 43725p 1 43800p 1 43825p 0 43900p 0 43925p 1 44100p 1 44125p 0 44300p 0 44325p 1
+ 44600p 1 44625p 0 44700p 0 44725p 1 44800p 1 44825p 0 44900p 0 44925p 1 45000p 1 45025p 0
+ 45200p 0 45225p 1 45700p 1 45725p 0 45800p 0 45825p 1 45900p 1 45925p 0 46300p 0 46325p 1
+ 46600p 1 46625p 0 46900p 0 46925p 1 47000p 1 47025p 0 47200p 0 47225p 1 47300p 1 47325p 0
+ 47500p 0 47525p 1 47700p 1 47725p 0 47800p 0 47825p 1 48000p 1 48025p 0 48100p 0 48125p 1
+ 48200p 1 48225p 0 48300p 0 48325p 1 48500p 1 48525p 0 48600p 0 48625p 1 49000p 1 49025p 0
+ 49100p 0 49125p 1 49300p 1 49325p 0 49600p 0 49625p 1 49800p 1 49825p 0 49900p 0 49925p 1
+ 50000p 1 50025p 0 50200p 0 50225p 1 50300p 1 50325p 0 50400p 0 50425p 1 50700p 1 50725p 0
+ 50800p 0 50825p 1 51100p 1 51125p 0 51300p 0 51325p 1 51500p 1 51525p 0 51700p 0 51725p 1
+ 51800p 1 51825p 0 51900p 0 51925p 1 52000p 1 52025p 0 52100p 0 52125p 1 52200p 1 52225p 0
+ 52300p 0 52325p 1 53000p 1 53025p 0
+ )
vbitmain bitmain 0 pwl(
+ 0p 0.5 500p 0.5 525p 1 700p 1 725p 0 900p 0 925p 1 1000p 1 1025p 0 1100p 0 1125p 1 1200p 1
+ 1225p 0 1300p 0 1325p 1 1400p 1 1425p 0 1500p 0 1525p 1 2200p 1 2225p 0 2800p 0 2825p 1
+ 2900p 1 2925p 0 3400p 0 3425p 1 3600p 1 3625p 0 4000p 0 4025p 1 4100p 1 4125p 0 4200p 0
+ 4225p 1 4300p 1 4325p 0 4600p 0 4625p 1 5000p 1 5025p 0 5200p 0 5225p 1 5300p 1 5325p 0
+ 5600p 0 5625p 1 5700p 1 5725p 0 5800p 0 5825p 1 6000p 1 6025p 0 6200p 0 6225p 1 6500p 1
+ 6525p 0 6600p 0 6625p 1 6700p 1 6725p 0 6800p 0 6825p 1 6900p 1 6925p 0 7100p 0 7125p 1
+ 7600p 1 7625p 0 7700p 0 7725p 1 7800p 1 7825p 0 8200p 0 8225p 1 8500p 1 8525p 0 8800p 0
+ 8825p 1 8900p 1 8925p 0 9100p 0 9125p 1 9200p 1 9225p 0 9400p 0 9425p 1 9600p 1 9625p 0
+ 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10100p 1 10125p 0 10200p 0 10225p 1
+ 10400p 1 10425p 0 10500p 0 10525p 1 10900p 1 10925p 0 11000p 0 11025p 1 11200p 1 11225p 0
+ 11500p 0 11525p 1 11700p 1 11725p 0 11800p 0 11825p 1 11900p 1 11925p 0 12100p 0 12125p 1
+ 12200p 1 12225p 0 12300p 0 12325p 1 12600p 1 12625p 0 12700p 0 12725p 1 13000p 1 13025p 0
+ 13200p 0 13225p 1 13400p 1 13425p 0 13600p 0 13625p 1 13700p 1 13725p 0 13800p 0 13825p 1
+ 13900p 1 13925p 0 14000p 0 14025p 1 14100p 1 14125p 0 14200p 0 14225p 1 14900p 1 14925p 0
+ 15500p 0 15525p 1 15600p 1 15625p 0 16100p 0 16125p 1 16300p 1 16325p 0 16700p 0 16725p 1
+ 16800p 1 16825p 0 16900p 0 16925p 1 17000p 1 17025p 0 17300p 0 17325p 1 17700p 1 17725p 0
+ 17900p 0 17925p 1 18000p 1 18025p 0 18300p 0 18325p 1 18400p 1 18425p 0 18500p 0 18525p 1
+ 18700p 1 18725p 0 18900p 0 18925p 1 19200p 1 19225p 0 19300p 0 19325p 1 19400p 1 19425p 0
+ 19500p 0 19525p 1 19600p 1 19625p 0 19800p 0 19825p 1 20300p 1 20325p 0 20400p 0 20425p 1
+ 20500p 1 20525p 0 20900p 0 20925p 1 21200p 1 21225p 0 21500p 0 21525p 1 21600p 1 21625p 0
+ 21800p 0 21825p 1 21900p 1 21925p 0 22100p 0 22125p 1 22300p 1 22325p 0 22400p 0 22425p 1
+ 22600p 1 22625p 0 22700p 0 22725p 1 22800p 1 22825p 0 22900p 0 22925p 1 23100p 1 23125p 0
+ 23200p 0 23225p 1 23600p 1 23625p 0 23700p 0 23725p 1 23900p 1 23925p 0 24200p 0 24225p 1
+ 24400p 1 24425p 0 24500p 0 24525p 1 24600p 1 24625p 0 24800p 0 24825p 1 24900p 1 24925p 0
+ 25000p 0 25025p 1 25300p 1 25325p 0 25400p 0 25425p 1 25700p 1 25725p 0 25900p 0 25925p 1
+ 26100p 1 26125p 0 26300p 0 26325p 1 26400p 1 26425p 0 26500p 0 26525p 1 26600p 1 26625p 0
+ 26700p 0 26725p 1 26800p 1 26825p 0 26900p 0 26925p 1 27600p 1 27625p 0 28200p 0 28225p 1
+ 28300p 1 28325p 0 28800p 0 28825p 1 29000p 1 29025p 0 29400p 0 29425p 1 29500p 1 29525p 0
+ 29600p 0 29625p 1 29700p 1 29725p 0 30000p 0 30025p 1 30400p 1 30425p 0 30600p 0 30625p 1
+ 30700p 1 30725p 0 31000p 0 31025p 1 31100p 1 31125p 0 31200p 0 31225p 1 31400p 1 31425p 0
+ 31600p 0 31625p 1 31900p 1 31925p 0 32000p 0 32025p 1 32100p 1 32125p 0 32200p 0 32225p 1
+ 32300p 1 32325p 0 32500p 0 32525p 1 33000p 1 33025p 0 33100p 0 33125p 1 33200p 1 33225p 0
+ 33600p 0 33625p 1 33900p 1 33925p 0 34200p 0 34225p 1 34300p 1 34325p 0 34500p 0 34525p 1
+ 34600p 1 34625p 0 34800p 0 34825p 1 35000p 1 35025p 0 35100p 0 35125p 1 35300p 1 35325p 0
+ 35400p 0 35425p 1 35500p 1 35525p 0 35600p 0 35625p 1 35800p 1 35825p 0 35900p 0 35925p 1
+ 36300p 1 36325p 0 36400p 0 36425p 1 36600p 1 36625p 0 36900p 0 36925p 1 37100p 1 37125p 0
+ 37200p 0 37225p 1 37300p 1 37325p 0 37500p 0 37525p 1 37600p 1 37625p 0 37700p 0 37725p 1
+ 38000p 1 38025p 0 38100p 0 38125p 1 38400p 1 38425p 0 38600p 0 38625p 1 38800p 1 38825p 0
+ 39000p 0 39025p 1 39100p 1 39125p 0 39200p 0 39225p 1 39300p 1 39325p 0 39400p 0 39425p 1
+ 39500p 1 39525p 0 39600p 0 39625p 1 40300p 1 40325p 0 40900p 0 40925p 1 41000p 1 41025p 0
+ 41500p 0 41525p 1 41700p 1 41725p 0 42100p 0 42125p 1 42200p 1 42225p 0 42300p 0 42325p 1
+ 42400p 1 42425p 0 42700p 0 42725p 1 43100p 1 43125p 0 43300p 0 43325p 1 43400p 1 43425p 0
+ 43700p 0 43725p 1 43800p 1 43825p 0 43900p 0 43925p 1 44100p 1 44125p 0 44300p 0 44325p 1
+ 44600p 1 44625p 0 44700p 0 44725p 1 44800p 1 44825p 0 44900p 0 44925p 1 45000p 1 45025p 0
+ 45200p 0 45225p 1 45700p 1 45725p 0 45800p 0 45825p 1 45900p 1 45925p 0 46300p 0 46325p 1
+ 46600p 1 46625p 0 46900p 0 46925p 1 47000p 1 47025p 0 47200p 0 47225p 1 47300p 1 47325p 0
+ 47500p 0 47525p 1 47700p 1 47725p 0 47800p 0 47825p 1 48000p 1 48025p 0 48100p 0 48125p 1
+ 48200p 1 48225p 0 48300p 0 48325p 1 48500p 1 48525p 0 48600p 0 48625p 1 49000p 1 49025p 0
+ 49100p 0 49125p 1 49300p 1 49325p 0 49600p 0 49625p 1 49800p 1 49825p 0 49900p 0 49925p 1
+ 50000p 1 50025p 0 50200p 0 50225p 1 50300p 1 50325p 0 50400p 0 50425p 1 50700p 1 50725p 0
+ 50800p 0 50825p 1 51100p 1 51125p 0 51300p 0 51325p 1 51500p 1 51525p 0 51700p 0 51725p 1
+ 51800p 1 51825p 0 51900p 0 51925p 1 52000p 1 52025p 0 52100p 0 52125p 1 52200p 1 52225p 0
+ 52300p 0 52325p 1 53000p 1 53025p 0
+ ) td=100p
vbitpost bitpost 0 pwl(
+ 0p 0.5 500p 0.5 525p 1 700p 1 725p 0 900p 0 925p 1 1000p 1 1025p 0 1100p 0 1125p 1 1200p 1
+ 1225p 0 1300p 0 1325p 1 1400p 1 1425p 0 1500p 0 1525p 1 2200p 1 2225p 0 2800p 0 2825p 1
+ 2900p 1 2925p 0 3400p 0 3425p 1 3600p 1 3625p 0 4000p 0 4025p 1 4100p 1 4125p 0 4200p 0
+ 4225p 1 4300p 1 4325p 0 4600p 0 4625p 1 5000p 1 5025p 0 5200p 0 5225p 1 5300p 1 5325p 0
+ 5600p 0 5625p 1 5700p 1 5725p 0 5800p 0 5825p 1 6000p 1 6025p 0 6200p 0 6225p 1 6500p 1
+ 6525p 0 6600p 0 6625p 1 6700p 1 6725p 0 6800p 0 6825p 1 6900p 1 6925p 0 7100p 0 7125p 1
+ 7600p 1 7625p 0 7700p 0 7725p 1 7800p 1 7825p 0 8200p 0 8225p 1 8500p 1 8525p 0 8800p 0
+ 8825p 1 8900p 1 8925p 0 9100p 0 9125p 1 9200p 1 9225p 0 9400p 0 9425p 1 9600p 1 9625p 0
+ 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10100p 1 10125p 0 10200p 0 10225p 1
+ 10400p 1 10425p 0 10500p 0 10525p 1 10900p 1 10925p 0 11000p 0 11025p 1 11200p 1 11225p 0
+ 11500p 0 11525p 1 11700p 1 11725p 0 11800p 0 11825p 1 11900p 1 11925p 0 12100p 0 12125p 1
+ 12200p 1 12225p 0 12300p 0 12325p 1 12600p 1 12625p 0 12700p 0 12725p 1 13000p 1 13025p 0
+ 13200p 0 13225p 1 13400p 1 13425p 0 13600p 0 13625p 1 13700p 1 13725p 0 13800p 0 13825p 1
+ 13900p 1 13925p 0 14000p 0 14025p 1 14100p 1 14125p 0 14200p 0 14225p 1 14900p 1 14925p 0
+ 15500p 0 15525p 1 15600p 1 15625p 0 16100p 0 16125p 1 16300p 1 16325p 0 16700p 0 16725p 1
+ 16800p 1 16825p 0 16900p 0 16925p 1 17000p 1 17025p 0 17300p 0 17325p 1 17700p 1 17725p 0
+ 17900p 0 17925p 1 18000p 1 18025p 0 18300p 0 18325p 1 18400p 1 18425p 0 18500p 0 18525p 1
+ 18700p 1 18725p 0 18900p 0 18925p 1 19200p 1 19225p 0 19300p 0 19325p 1 19400p 1 19425p 0
+ 19500p 0 19525p 1 19600p 1 19625p 0 19800p 0 19825p 1 20300p 1 20325p 0 20400p 0 20425p 1
+ 20500p 1 20525p 0 20900p 0 20925p 1 21200p 1 21225p 0 21500p 0 21525p 1 21600p 1 21625p 0
+ 21800p 0 21825p 1 21900p 1 21925p 0 22100p 0 22125p 1 22300p 1 22325p 0 22400p 0 22425p 1
+ 22600p 1 22625p 0 22700p 0 22725p 1 22800p 1 22825p 0 22900p 0 22925p 1 23100p 1 23125p 0
+ 23200p 0 23225p 1 23600p 1 23625p 0 23700p 0 23725p 1 23900p 1 23925p 0 24200p 0 24225p 1
+ 24400p 1 24425p 0 24500p 0 24525p 1 24600p 1 24625p 0 24800p 0 24825p 1 24900p 1 24925p 0
+ 25000p 0 25025p 1 25300p 1 25325p 0 25400p 0 25425p 1 25700p 1 25725p 0 25900p 0 25925p 1
+ 26100p 1 26125p 0 26300p 0 26325p 1 26400p 1 26425p 0 26500p 0 26525p 1 26600p 1 26625p 0
+ 26700p 0 26725p 1 26800p 1 26825p 0 26900p 0 26925p 1 27600p 1 27625p 0 28200p 0 28225p 1
+ 28300p 1 28325p 0 28800p 0 28825p 1 29000p 1 29025p 0 29400p 0 29425p 1 29500p 1 29525p 0
+ 29600p 0 29625p 1 29700p 1 29725p 0 30000p 0 30025p 1 30400p 1 30425p 0 30600p 0 30625p 1
+ 30700p 1 30725p 0 31000p 0 31025p 1 31100p 1 31125p 0 31200p 0 31225p 1 31400p 1 31425p 0
+ 31600p 0 31625p 1 31900p 1 31925p 0 32000p 0 32025p 1 32100p 1 32125p 0 32200p 0 32225p 1
+ 32300p 1 32325p 0 32500p 0 32525p 1 33000p 1 33025p 0 33100p 0 33125p 1 33200p 1 33225p 0
+ 33600p 0 33625p 1 33900p 1 33925p 0 34200p 0 34225p 1 34300p 1 34325p 0 34500p 0 34525p 1
+ 34600p 1 34625p 0 34800p 0 34825p 1 35000p 1 35025p 0 35100p 0 35125p 1 35300p 1 35325p 0
+ 35400p 0 35425p 1 35500p 1 35525p 0 35600p 0 35625p 1 35800p 1 35825p 0 35900p 0 35925p 1
+ 36300p 1 36325p 0 36400p 0 36425p 1 36600p 1 36625p 0 36900p 0 36925p 1 37100p 1 37125p 0
+ 37200p 0 37225p 1 37300p 1 37325p 0 37500p 0 37525p 1 37600p 1 37625p 0 37700p 0 37725p 1
+ 38000p 1 38025p 0 38100p 0 38125p 1 38400p 1 38425p 0 38600p 0 38625p 1 38800p 1 38825p 0
+ 39000p 0 39025p 1 39100p 1 39125p 0 39200p 0 39225p 1 39300p 1 39325p 0 39400p 0 39425p 1
+ 39500p 1 39525p 0 39600p 0 39625p 1 40300p 1 40325p 0 40900p 0 40925p 1 41000p 1 41025p 0
+ 41500p 0 41525p 1 41700p 1 41725p 0 42100p 0 42125p 1 42200p 1 42225p 0 42300p 0 42325p 1
+ 42400p 1 42425p 0 42700p 0 42725p 1 43100p 1 43125p 0 43300p 0 43325p 1 43400p 1 43425p 0
+ 43700p 0 43725p 1 43800p 1 43825p 0 43900p 0 43925p 1 44100p 1 44125p 0 44300p 0 44325p 1
+ 44600p 1 44625p 0 44700p 0 44725p 1 44800p 1 44825p 0 44900p 0 44925p 1 45000p 1 45025p 0
+ 45200p 0 45225p 1 45700p 1 45725p 0 45800p 0 45825p 1 45900p 1 45925p 0 46300p 0 46325p 1
+ 46600p 1 46625p 0 46900p 0 46925p 1 47000p 1 47025p 0 47200p 0 47225p 1 47300p 1 47325p 0
+ 47500p 0 47525p 1 47700p 1 47725p 0 47800p 0 47825p 1 48000p 1 48025p 0 48100p 0 48125p 1
+ 48200p 1 48225p 0 48300p 0 48325p 1 48500p 1 48525p 0 48600p 0 48625p 1 49000p 1 49025p 0
+ 49100p 0 49125p 1 49300p 1 49325p 0 49600p 0 49625p 1 49800p 1 49825p 0 49900p 0 49925p 1
+ 50000p 1 50025p 0 50200p 0 50225p 1 50300p 1 50325p 0 50400p 0 50425p 1 50700p 1 50725p 0
+ 50800p 0 50825p 1 51100p 1 51125p 0 51300p 0 51325p 1 51500p 1 51525p 0 51700p 0 51725p 1
+ 51800p 1 51825p 0 51900p 0 51925p 1 52000p 1 52025p 0 52100p 0 52125p 1 52200p 1 52225p 0
+ 52300p 0 52325p 1 53000p 1 53025p 0
+ ) td=200p
bprep prep_source 0 v={low}+0.3*v(bitpre)
bpren pren_source 0 v={high}-0.3*v(bitpre)
bmainp mainp_source 0 v={low}+0.3*v(bitmain)
bmainn mainn_source 0 v={high}-0.3*v(bitmain)
bpostp postp_source 0 v={low}+0.3*v(bitpost)
bpostn postn_source 0 v={high}-0.3*v(bitpost)
rprep prep_source prep 10
rpren pren_source pren 10
rmainp mainp_source mainp 10
rmainn mainn_source mainn 10
rpostp postp_source postp 10
rpostn postn_source postn 10

* burst idle from 18 to 48 ns, after 12 ns of data, long for the thermal time constants
vtx tx_source 0 pwl(0 {vddl} 18n {vddl} 18.05n 0 48n 0 48.05n {vddl})
rtx tx_source tx_on 100

.control
option method=gear

* total tail for 400 mV per side into the termination and the line, sink for vdd - 0.5 V
op
let term = mean(v(replica))/1m
let total = 0.4*(term+50)/(50*term)
let unit = total/3200
let sink_current = (0.5/term-total/2)/100
let in_current = total/100
let pre_current = unit
let main_current = unit*21
let post_current = unit*10
alter iin dc = $&in_current
alter ipre dc = $&pre_current
alter imain dc = $&main_current
alter ipost dc = $&post_current
alter isinkdac dc = $&sink_current

* typical split, 1, 21 and 10 units of 32
save all @q.xdut.xqstailmain1.qnpn13g2[ic] @q.xdut.xqstailmain2.qnpn13g2[ic] @q.xdut.xqskeeperp.qnpn13g2[ic] @q.xdut.xqssinkp.qnpn13g2[ic]
tran 1p 52n 0 2p
let term = mean(v(replica))/1m
let total = 0.4*(term+50)/(50*term)
let unit = total/3200
let sink_current = (0.5/term-total/2)/100
let total_target_ma = total*1000
let sink_target_ma = sink_current*100000
let main_tail_target_ma = total_target_ma*21/32

* pad common mode and gating
let cm = (v(padp)+v(padn))/2
let diff = v(padp)-v(padn)
meas tran cm_active avg cm from=12n to=17.9n
meas tran cm_idle avg cm from=40n to=47.9n
let pad_cm_below_vdd_mv = (v(vdd)[0]-cm_active)*1000
let gating_cm_step_mv = (cm_idle-cm_active)*1000
meas tran idle_diff_low min diff from=40n to=47.9n
meas tran idle_diff_high max diff from=40n to=47.9n
let idle_diff_mv = (idle_diff_high-idle_diff_low)*1000
let main_tail = @q.xdut.xqstailmain1.qnpn13g2[ic]+@q.xdut.xqstailmain2.qnpn13g2[ic]
meas tran main_tail_active avg main_tail from=12n to=17.9n
meas tran main_tail_idle max main_tail from=40n to=47.9n
let main_tail_ma = main_tail_active*1000
let main_tail_idle_ua = main_tail_idle*1e6
let wake_level = 0.95*main_tail_active
meas tran tail_wake when main_tail=wake_level rise=1 td=48n
let tail_wake_ps = (tail_wake-48.025e-9)*1e12
meas tran keeper_idle avg @q.xdut.xqskeeperp.qnpn13g2[ic] from=40n to=47.9n
meas tran keeper_active max @q.xdut.xqskeeperp.qnpn13g2[ic] from=12n to=17.9n
meas tran sink_active avg @q.xdut.xqssinkp.qnpn13g2[ic] from=12n to=17.9n
let keeper_idle_ma = keeper_idle*1000
let keeper_active_ua = keeper_active*1e6
let sink_ma = sink_active*1000
meas tran ffe_diff_high max diff from=12n to=17.9n
meas tran ffe_diff_low min diff from=12n to=17.9n
let ffe_swing_mv = (ffe_diff_high-ffe_diff_low)*1000

* supply of the block alone
meas tran supply_active avg i(vblock) from=12n to=17.9n
meas tran supply_idle avg i(vblock) from=40n to=47.9n
let supply_active_ma = supply_active*1000
let supply_idle_ma = supply_idle*1000
let power_active_mw = supply_active_ma*v(vdd)[0]

* collector to emitter voltages, operating point included
let vce_xqmainp = v(padn)-v(xdut.main_emitter)
let vce_xqmainn = v(padp)-v(xdut.main_emitter)
let vce_xqprep = v(padp)-v(xdut.pre_emitter)
let vce_xqpren = v(padn)-v(xdut.pre_emitter)
let vce_xqpostp = v(padp)-v(xdut.post_emitter)
let vce_xqpostn = v(padn)-v(xdut.post_emitter)
let vce_xqstailmain1 = v(xdut.main_emitter)-v(xdut.main_degen1)
let vce_xqstailmain2 = v(xdut.main_emitter)-v(xdut.main_degen2)
let vce_xqstailpost = v(xdut.post_emitter)-v(xdut.post_degen)
let vce_xqstailpre = v(xdut.pre_emitter)-v(xdut.pre_degen)
let vce_xqscascodep = v(padp)-v(xdut.sink_top_p)
let vce_xqscascoden = v(padn)-v(xdut.sink_top_n)
let vce_xqssinkp = v(xdut.sink_top_p)-v(xdut.sink_degen_p)
let vce_xqssinkn = v(xdut.sink_top_n)-v(xdut.sink_degen_n)
let vce_xqskeeperp = v(xdut.sink_top_p)-v(xdut.keeper_degen_p)
let vce_xqskeepern = v(xdut.sink_top_n)-v(xdut.keeper_degen_n)
let vce_xqscascodediode = v(block_vdd)-v(xdut.cascode)
let vce_xqshelperdiode = v(block_vdd)-v(xdut.helper_supply)
let vce_xqsmaininput = v(ibmain)-v(xdut.main_input_degen)
let vce_xqsmaincopy = v(xdut.main_copy_low)-v(xdut.main_copy_degen)
let vce_xqsmastermain = v(xdut.main_master)-v(xdut.main_master_degen)
let vce_xqshelpermain = v(xdut.helper_supply)-v(xdut.main_drive)
let vce_xqspostinput = v(ibpost)-v(xdut.post_input_degen)
let vce_xqspostcopy = v(xdut.post_copy_low)-v(xdut.post_copy_degen)
let vce_xqsmasterpost = v(xdut.post_master)-v(xdut.post_master_degen)
let vce_xqshelperpost = v(xdut.helper_supply)-v(xdut.post_drive)
let vce_xqspreinput = v(ibpre)-v(xdut.pre_input_degen)
let vce_xqsprecopy = v(xdut.pre_copy_low)-v(xdut.pre_copy_degen)
let vce_xqsmasterpre = v(xdut.pre_master)-v(xdut.pre_master_degen)
let vce_xqshelperpre = v(xdut.helper_supply)-v(xdut.pre_drive)
let vce_xqsmastersink = v(xdut.sink_master)-v(xdut.sink_master_degen)
let vce_xqshelpersink = v(xdut.helper_supply)-v(xdut.sink_base)
let vce_xqsmasterkeeper = v(xdut.keeper_master)-v(xdut.keeper_master_degen)
let vce_xqshelperkeeper = v(xdut.helper_supply)-v(xdut.keeper_drive)
meas tran vce_min_xqmainp min vce_xqmainp
meas tran vce_max_xqmainp max vce_xqmainp
meas tran vce_min_xqmainn min vce_xqmainn
meas tran vce_max_xqmainn max vce_xqmainn
meas tran vce_min_xqprep min vce_xqprep
meas tran vce_max_xqprep max vce_xqprep
meas tran vce_min_xqpren min vce_xqpren
meas tran vce_max_xqpren max vce_xqpren
meas tran vce_min_xqpostp min vce_xqpostp
meas tran vce_max_xqpostp max vce_xqpostp
meas tran vce_min_xqpostn min vce_xqpostn
meas tran vce_max_xqpostn max vce_xqpostn
meas tran vce_max_xqstailmain1 max vce_xqstailmain1
meas tran vce_max_xqstailmain2 max vce_xqstailmain2
meas tran vce_max_xqstailpost max vce_xqstailpost
meas tran vce_max_xqstailpre max vce_xqstailpre
meas tran vce_max_xqscascodep max vce_xqscascodep
meas tran vce_max_xqscascoden max vce_xqscascoden
meas tran vce_max_xqssinkp max vce_xqssinkp
meas tran vce_max_xqssinkn max vce_xqssinkn
meas tran vce_max_xqskeeperp max vce_xqskeeperp
meas tran vce_max_xqskeepern max vce_xqskeepern
meas tran vce_max_xqscascodediode max vce_xqscascodediode
meas tran vce_max_xqshelperdiode max vce_xqshelperdiode
meas tran vce_max_xqsmaininput max vce_xqsmaininput
meas tran vce_max_xqsmaincopy max vce_xqsmaincopy
meas tran vce_max_xqsmastermain max vce_xqsmastermain
meas tran vce_max_xqshelpermain max vce_xqshelpermain
meas tran vce_max_xqspostinput max vce_xqspostinput
meas tran vce_max_xqspostcopy max vce_xqspostcopy
meas tran vce_max_xqsmasterpost max vce_xqsmasterpost
meas tran vce_max_xqshelperpost max vce_xqshelperpost
meas tran vce_max_xqspreinput max vce_xqspreinput
meas tran vce_max_xqsprecopy max vce_xqsprecopy
meas tran vce_max_xqsmasterpre max vce_xqsmasterpre
meas tran vce_max_xqshelperpre max vce_xqshelperpre
meas tran vce_max_xqsmastersink max vce_xqsmastersink
meas tran vce_max_xqshelpersink max vce_xqshelpersink
meas tran vce_max_xqsmasterkeeper max vce_xqsmasterkeeper
meas tran vce_max_xqshelperkeeper max vce_xqshelperkeeper

print total_target_ma sink_target_ma main_tail_target_ma main_tail_ma sink_ma
print pad_cm_below_vdd_mv gating_cm_step_mv idle_diff_mv keeper_idle_ma keeper_active_ua
print main_tail_idle_ua tail_wake_ps ffe_swing_mv supply_active_ma supply_idle_ma power_active_mw
print vce_min_xqmainp vce_max_xqmainp
print vce_min_xqmainn vce_max_xqmainn
print vce_min_xqprep vce_max_xqprep
print vce_min_xqpren vce_max_xqpren
print vce_min_xqpostp vce_max_xqpostp
print vce_min_xqpostn vce_max_xqpostn
print vce_max_xqstailmain1 vce_max_xqstailmain2 vce_max_xqstailpost vce_max_xqstailpre vce_max_xqscascodep vce_max_xqscascoden
print vce_max_xqssinkp vce_max_xqssinkn vce_max_xqskeeperp vce_max_xqskeepern vce_max_xqscascodediode vce_max_xqshelperdiode
print vce_max_xqsmaininput vce_max_xqsmaincopy vce_max_xqsmastermain vce_max_xqshelpermain vce_max_xqspostinput vce_max_xqspostcopy
print vce_max_xqsmasterpost vce_max_xqshelperpost vce_max_xqspreinput vce_max_xqsprecopy vce_max_xqsmasterpre vce_max_xqshelperpre
print vce_max_xqsmastersink vce_max_xqshelpersink vce_max_xqsmasterkeeper vce_max_xqshelperkeeper

* swing with pre and post off and the whole tail on main
let term = mean(v(replica))/1m
let main_current = 0.4*(term+50)/(50*term)/100
alter ipre dc = 0
alter imain dc = $&main_current
alter ipost dc = 0
tran 1p 15.9n 0 2p
let diff = v(padp)-v(padn)
meas tran high_level avg diff from=14.8n to=14.98n
meas tran low_level avg diff from=15.4n to=15.58n
let swing_mv = (high_level-low_level)*1000
let lower = low_level+0.2*(high_level-low_level)
let upper = low_level+0.8*(high_level-low_level)
meas tran fall_start when diff=upper fall=1 td=14.98n
meas tran fall_end when diff=lower fall=1 td=14.98n
meas tran rise_start when diff=lower rise=1 td=15.58n
meas tran rise_end when diff=upper rise=1 td=15.58n
meas tran cross when diff=0 fall=1 td=14.98n
let fall_ps = (fall_end-fall_start)*1e12
let rise_ps = (rise_end-rise_start)*1e12
let delay_ps = (cross-15.0125e-9)*1e12
print swing_mv rise_ps fall_ps delay_ps
.endc
