* auxdiv, ring tap divided by 16

.subckt auxdiv clk rstn out vdd vss
xstage1 clk rstn div2 div2b vdd vss div2
xstage2 div2 rstn div4 div4b vdd vss div2
xstage3 div4 rstn div8 div8b vdd vss div2
xstage4 div8 rstn out outb vdd vss div2
.ends auxdiv
