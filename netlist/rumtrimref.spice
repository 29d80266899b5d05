* rumtrimref analog top

.subckt rumtrimref VDD DVDD VSS VREF VTRIM CMP_CLK CMP_EN CMP_OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF

* bias and junction
xbias VDD VSS pbias pcas kick pbias_cmp pcas_cmp isq_bias
xjunction VDD VSS pbias pcas vbe ctat_junction
xdivider vbe vdiv VSS vdiv

* PTAT chain, each loop closed at the top
* Stage 1 takes no mirror precharge: its common node would rise at the release and push the
* divider output, which recovers on under a nanoampere at slow_cold.
xstage1 VDD VSS pbias pcas vdiv v1 v1 VDD ptat_stage
xstage2 VDD VSS pbias pcas v1 v2 v2 kick ptat_stage
xstage3 VDD VSS pbias pcas v2 v3 v3 kick ptat_stage
xstage4 VDD VSS DVDD pbias pcas v3 VREF VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF kick ptat_trim_stage

* trim comparator
xcomparator VDD VSS DVDD pbias_cmp pcas_cmp VREF VTRIM CMP_CLK CMP_EN CMP_OUT trim_comparator

* Estimated loads of the routes between cells, until the macro is drawn
* Metal2 at about 0.1 fF/um, to vss, over each route's length: pbias, pcas and kick run past
* every stage (about 1 mm), vbe and vdiv join neighbours, VREF runs to the comparator.
xroute_pbias pbias VSS cparasitic C=100f
xroute_pcas pcas VSS cparasitic C=100f
xroute_kick kick VSS cparasitic C=80f
xroute_vbe vbe VSS cparasitic C=20f
xroute_vdiv vdiv VSS cparasitic C=20f
xroute_vref VREF VSS cparasitic C=60f

.ends
