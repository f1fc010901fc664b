* divider case: a capacitive ladder held at DC by equal resistors
* ------------------------------------------------------------------------------
* divider_ladder.spice   five R C elements tapped two up
* ------------------------------------------------------------------------------
* The 10 GOhm resistors divide by 2/5 at DC. With the inner nets E1, E3 and
* E4 bare, the capacitors divide by 1 pF / (1 pF + 1/3 pF) below the tap's
* share, so k_C = 0.25. The resistors' time constant is some 16 ms, so the
* tap does not recover within a 12 us fall.

.subckt divider VDC VSS VCRESC
R1       VSS    E1     10G
C1       VSS    E1     2p
R2       E1     VCRESC 10G
C2       E1     VCRESC 2p
R3       VCRESC E3     10G
C3       VCRESC E3     1p
R4       E3     E4     10G
C4       E3     E4     1p
R5       E4     VDC    10G
C5       E4     VDC    1p
.ends divider

.end
