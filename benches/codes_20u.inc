* Codes for 20 uA: coarse 0010, fine 1000

Vc0 c0_drive 0 0
Vc1 c1_drive 0 {vdd}
Vc2 c2_drive 0 0
Vc3 c3_drive 0 0
Vf0 f0_drive 0 0
Vf1 f1_drive 0 0
Vf2 f2_drive 0 0
Vf3 f3_drive 0 {vdd}
