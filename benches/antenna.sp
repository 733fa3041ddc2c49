.subckt antenna ANTP ANTN pav=1m lser=200n trise=0 tnotch=1 lnotch=0 tedge=5n

* Differential source of 400 ohm at 915 MHz, split 200 ohm a side around
* ground. The open-circuit peak is sqrt(8 * 400 * pav). The envelope ramps
* over trise and drops to zero for lnotch from tnotch, with tedge edges.
.param fcarrier=915e6
.param vopen={sqrt(8*400*pav)}
.param rloss={2*3.141592654*fcarrier*lser/30}
.param tramp={max(trise,1p)}
.param tgap={max(lnotch,1p)}

* SOURCE
BP SP 0 V={0.5*vopen*min(1,time/tramp)*(1-max(0,min(1,(time-tnotch)/tedge))*(lnotch>0)+max(0,min(1,(time-tnotch-tgap)/tedge))*(lnotch>0))*sin(2*3.141592654*fcarrier*time)}
BN SN 0 V={-0.5*vopen*min(1,time/tramp)*(1-max(0,min(1,(time-tnotch)/tedge))*(lnotch>0)+max(0,min(1,(time-tnotch-tgap)/tedge))*(lnotch>0))*sin(2*3.141592654*fcarrier*time)}
RSP SP AP 200
RSN SN AN 200

* SERIES INDUCTOR
* The kit has no inductor model, so the tuned series L is a plain inductor
* with its Q 30 loss (omega L / 30), split in halves to keep the drive balanced.
LP AP LPB {lser/2}
RLP LPB ANTP {rloss/2}
LN AN LNB {lser/2}
RLN LNB ANTN {rloss/2}
.ends
