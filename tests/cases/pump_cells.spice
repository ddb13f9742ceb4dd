* The cells of bench pump
.include "build/netlist/cp.sp"
.include "build/netlist/lf.sp"
.include "build/netlist/ladder.sp"
.include "build/netlist/inv.sp"
.include "build/netlist/nor2.sp"
