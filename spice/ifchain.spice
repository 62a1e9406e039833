.subckt ifchain vdd vss in inref ifp ifn settle ib1 ib2 ib3 ib4
xcouple vdd vss in inref a1 b1 settle ifcouple
xstage1 vdd vss a1 b1 a2 b2 settle ib1 ifamp_split
xstage2 vdd vss a2 b2 a3 b3 ib2 ifamp
xstage3 vdd vss a3 b3 a4 b4 settle ib3 ifamp_split
xstage4 vdd vss a4 b4 ifp ifn ib4 ifamp
.ends ifchain
