.subckt pad pad vdd gnd
* kit esd pair
xesdp vdd pad gnd diodevdd_2kv m=1
xesdn vdd pad gnd diodevss_2kv m=1
* plate makes up the bond pad, which the kit models as empty
xplate pad gnd cap_cmim w=10.05u l=10.05u
.ends pad
