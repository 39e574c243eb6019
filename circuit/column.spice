* analog part of the column: mdac, comparators and clock generator

.subckt column vinp vinn vrefp vrefn vcm iref clk first firsts ha la hb lb
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ vdda vssa vddd vssd

xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe vddd vssd clockgen
xmdac vinp vinn outp outn vrefp vrefn vcm iref ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ first firsts qh ql ha la hb lb trima0 trima1 trima2 trima3 trima4 trima5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdda vssa vddd vssd mdac

* the low comparator has its references swapped
xhigh vinp vinn outp outn vrefp vrefn vcm first firsts ph1 ph2 strobe qh qhb vdda vssa vddd vssd comparator
xlow vinp vinn outp outn vrefn vrefp vcm first firsts ph1 ph2 strobe ql qlb vdda vssa vddd vssd comparator

* wire estimates to the comparators
cwqh qh vssd 5f
cwql ql vssd 5f
.ends column
