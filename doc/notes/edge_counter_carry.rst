Edge counter carry at the slow corner
=====================================

The first pass of raiband_cal through the stock flow missed setup on the edge counter's increment at the
slow corner (ss_n40C_1v60) by 0.33 ns against fdiv's 4.5 ns period, with the 5% derate.

Cause. The flow maps adders onto the kit's half adders by default, and the eight-bit increment became a
ripple through them, the longest path in the fdiv domain.

Fix. ``flow/config.mk`` leaves ADDER_MAP_FILE empty, so abc builds the increment from plain gates. The
routed design then met setup at the slow corner with about 1 ns to spare (flow bench runs on the flow
branch).
