* SAR sampling capacitor, converting every period
* The SAR holds its sample from the rising clk edge, converts, and reconnects from the level of node start 2 us
* before clk falls, the latest the interface allows. The deck drives start.
.model sarswitch sw vt=0.9 vh=0 ron=300 roff=1e12
vconnect connect 0 pulse(0 1.8 8u 1n 1n 6.998u 10u)
vprecharge precharge 0 pulse(0 1.8 5.05u 1n 1n 2.9u 10u)
spre start sar precharge 0 sarswitch
scon out sar connect 0 sarswitch
csar sar 0 10p
