* logic outputs held at the rails where no logic runs (.ac, .noise)
* code 0, trim at mid-scale, integrator in reset, multiplier inputs free, notch off
vt0 therm0 0 dc 0
vt1 therm1 0 dc 0
vt2 therm2 0 dc 0
vt3 therm3 0 dc 0
vt4 therm4 0 dc 0
vt5 therm5 0 dc 0
vt6 therm6 0 dc 0
vt7 therm7 0 dc 0
vt8 therm8 0 dc 0
vt9 therm9 0 dc 0
vt10 therm10 0 dc 0
vt11 therm11 0 dc 0
vt12 therm12 0 dc 0
vt13 therm13 0 dc 0
vt14 therm14 0 dc 0
vt15 therm15 0 dc 0
vt16 therm16 0 dc 0
vt17 therm17 0 dc 0
vt18 therm18 0 dc 0
vt19 therm19 0 dc 0
vt20 therm20 0 dc 0
vt21 therm21 0 dc 0
vt22 therm22 0 dc 0
vt23 therm23 0 dc 0
vt24 therm24 0 dc 0
vt25 therm25 0 dc 0
vt26 therm26 0 dc 0
vt27 therm27 0 dc 0
vt28 therm28 0 dc 0
vt29 therm29 0 dc 0
vt30 therm30 0 dc 0
vtr5 trim5 vdd dc 0
vtr4 trim4 0 dc 0
vtr3 trim3 0 dc 0
vtr2 trim2 0 dc 0
vtr1 trim1 0 dc 0
vtr0 trim0 0 dc 0
vthalf trim_half 0 dc 0
vcalz cal_zero 0 dc 0
vreset int_reset vdd dc 0
vhold lms_hold vdd dc 0
vnotch notch_on 0 dc 0
vclk cmp_clk 0 dc 0

* The comparator's output latch is bistable while cmp_clk is low, which stalls the operating point of
* the extracted core for minutes, so the latch and the precharged nodes get starting values. Both the schematic's and the extracted netlist's names are given,
* and ngspice ignores the names that the netlist does not hold. The high level is a plain number,
* because .nodeset cannot parse an expanded {vdd}.
.nodeset v(xdut.xlms.xcmp.q)=0
.nodeset v(xdut.xlms.xcmp.qb)=1.6
.nodeset v(xdut.xlms.xcmp.qi)=1.6
.nodeset v(xdut.xlms.xcmp.qbi)=0
.nodeset v(xdut.xlms.xcmp.op)=1.6
.nodeset v(xdut.xlms.xcmp.on)=1.6
.nodeset v(xdut.xlms.xcmp_q)=0
.nodeset v(xdut.xlms.xcmp_qb)=1.6
.nodeset v(xdut.xlms.xcmp_qi)=1.6
.nodeset v(xdut.xlms.xcmp_qbi)=0
.nodeset v(xdut.xlms.xcmp_op)=1.6
.nodeset v(xdut.xlms.xcmp_on)=1.6
