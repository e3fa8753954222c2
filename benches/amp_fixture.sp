* AMPLIFY-PHASE CONFIGURATION WITH THE OPAMP HELD ON
* included by the loop, boost and noise testbenches; the deck supplies xamp (or its parts) between
* ain_p/ain_n and voutp/voutn with cmc_a, and the clock levels through the sources below

.include circuits/prop_amp.sp

vdd0 vdd 0 {vdd}
vrefp0 vrefp0 0 1.2
vrefn0 vrefn0 0 0.6
vcm0 vcm0 0 0.9
rrefp vrefp0 vrefp 50
rrefn vrefn0 vrefn 50
rcm vcm0 vcm 50
iref vdd iref 10u
rref vdd iref 10meg
vpd pd 0 0
vin_p vinp0 0 0.9
vin_n vinn0 0 0.9
rinp vinp0 vinp 50
rinn vinn0 vinn 50

* STATIC LEVELS
* amplify phase with code 0: c2, dz and en high, the rest low; the next stage is sampling
vhi hi 0 {vdd}
vlo lo 0 0

* STAGE
xnet vinp vinn sump sumn voutp voutn vrefp vcm vrefn lo hi lo hi hi lo lo hi hi lo lo hi hi 0 mdac_net
xcmfb voutp voutn cmc_f hcm vcm lo hi hi lo lo hi hi 0 cmfb
xbias iref pd nbias ncas pbias pcas hi 0 bias_gen

* NEXT STAGE INPUT NETWORK, SAMPLING
xnnet voutp voutn nsump nsumn vcm vcm vrefp vcm vrefn hi lo hi lo lo hi lo hi lo hi lo hi hi 0 mdac_net
xnchi voutp voutn vrefp vrefn vcm hi lo hi lo lo hi nqhi hi 0 cdcomp
xnclo voutp voutn vrefn vrefp vcm hi lo hi lo lo hi nqlo hi 0 cdcomp

* BENCH-ONLY DC PATHS
* 1 GOhm across each Cf, and across each sense capacitor in series with its held voltage, so that
* the operating point exists without the charge that the switches would leave
rdcfp sump voutp 1g noisy=0
rdcfn sumn voutn 1g noisy=0
bdcsp dcsp 0 v = v(voutp) - v(vcm) + v(hcm)
bdcsn dcsn 0 v = v(voutn) - v(vcm) + v(hcm)
rdcsp dcsp cmc_f 1g noisy=0
rdcsn dcsn cmc_f 1g noisy=0
