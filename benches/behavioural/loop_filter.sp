* Behavioural loop filter (loop bring-up only): R 10k + C1 16p, C2 0.6p
* between vcp and vcn; hold shorts both plates to vdd/2 (vsel ignored).
.subckt loop_filter vcp vcn hold vsel1 vsel0 vdd vss
R1 vcp x 10k
C1 x vcn 16p
C2 vcp vcn 0.6p
Ecm cm vss vdd vss 0.5
S1 vcp cm hold vss swh
S2 vcn cm hold vss swh
S3 x cm hold vss swh
.model swh sw(vt=0.35 ron=100 roff=1e14)
.ends
