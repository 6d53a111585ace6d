* Channel harness: supplies, tester levels, static trim, detector and load

.include ../spice/dunlin_channel.spice

.param vdd=1.2 vddd=1.2
.param vstart=1 tramp=1n
.include trim.spice
.param testh=0.7 testl=0.3

* SUPPLIES
* vstart=0 with a tramp ramps VDDA up from zero for the start-up bench
vdda vdda_src 0 pwl(0 {vstart*vdd} {tramp} {vdd})
rdda vdda_src vdda 0.5
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 0.5

* POWER-DOWN
* PD is in the VDDA domain. It rises at tpdon and falls at tpdoff, both past every run unless a
* deck moves them.
.param tpdon=1 tpdoff=2
vpd pd_src 0 pwl(0 0 {tpdon} 0 {tpdon+1n} {vdd} {tpdoff} {vdd} {tpdoff+1n} 0)
rpd pd_src pd 1k

* TESTER LEVELS AND STATIC TRIM
vtesth testh_src 0 {testh}
rtesth testh_src testh 50
vtestl testl_src 0 {testl}
rtestl testl_src testl 50
vtrim0 trim0_src 0 {tb0*vdd}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {tb1*vdd}
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 {tb2*vdd}
rtrim2 trim2_src trim2 1k

* DETECTOR
* 1 pF behind a 100 Ohm bump. Each deck adds its charge as a current source idet from det to
* ground with 5 ns edges, since electrons arrive at IN.
cdet det 0 1p
rbump det in 100

* NEXT-STAGE LOAD
cload out 0 2p
