v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 780 {}
L 4 80 780 -80 780 {}
L 4 -80 780 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in}
T {CLK} -76 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INTERP dir=in}
T {INTERP} -76 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D[0] dir=in}
T {D[0]} -76 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D[1] dir=in}
T {D[1]} -76 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=D[2] dir=in}
T {D[2]} -76 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=D[3] dir=in}
T {D[3]} -76 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=D[4] dir=in}
T {D[4]} -76 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=D[5] dir=in}
T {D[5]} -76 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=D[6] dir=in}
T {D[6]} -76 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=D[7] dir=in}
T {D[7]} -76 194 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=A_B[0] dir=out}
T {A_B[0]} 76 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=A_B[1] dir=out}
T {A_B[1]} 76 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=A_B[2] dir=out}
T {A_B[2]} 76 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=A_B[3] dir=out}
T {A_B[3]} 76 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=A_T[1] dir=out}
T {A_T[1]} 76 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=A_T[2] dir=out}
T {A_T[2]} 76 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=A_T[3] dir=out}
T {A_T[3]} 76 134 0 1 0.2 0.2 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=A_T[4] dir=out}
T {A_T[4]} 76 154 0 1 0.2 0.2 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=A_T[5] dir=out}
T {A_T[5]} 76 174 0 1 0.2 0.2 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=A_T[6] dir=out}
T {A_T[6]} 76 194 0 1 0.2 0.2 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=A_T[7] dir=out}
T {A_T[7]} 76 214 0 1 0.2 0.2 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=A_T[8] dir=out}
T {A_T[8]} 76 234 0 1 0.2 0.2 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=A_T[9] dir=out}
T {A_T[9]} 76 254 0 1 0.2 0.2 {}
L 4 100 280 80 280 {}
B 5 97.5 277.5 102.5 282.5 {name=A_T[10] dir=out}
T {A_T[10]} 76 274 0 1 0.2 0.2 {}
L 4 100 300 80 300 {}
B 5 97.5 297.5 102.5 302.5 {name=A_T[11] dir=out}
T {A_T[11]} 76 294 0 1 0.2 0.2 {}
L 4 100 320 80 320 {}
B 5 97.5 317.5 102.5 322.5 {name=A_T[12] dir=out}
T {A_T[12]} 76 314 0 1 0.2 0.2 {}
L 4 100 340 80 340 {}
B 5 97.5 337.5 102.5 342.5 {name=A_T[13] dir=out}
T {A_T[13]} 76 334 0 1 0.2 0.2 {}
L 4 100 360 80 360 {}
B 5 97.5 357.5 102.5 362.5 {name=A_T[14] dir=out}
T {A_T[14]} 76 354 0 1 0.2 0.2 {}
L 4 100 380 80 380 {}
B 5 97.5 377.5 102.5 382.5 {name=A_T[15] dir=out}
T {A_T[15]} 76 374 0 1 0.2 0.2 {}
L 4 100 400 80 400 {}
B 5 97.5 397.5 102.5 402.5 {name=B_B[0] dir=out}
T {B_B[0]} 76 394 0 1 0.2 0.2 {}
L 4 100 420 80 420 {}
B 5 97.5 417.5 102.5 422.5 {name=B_B[1] dir=out}
T {B_B[1]} 76 414 0 1 0.2 0.2 {}
L 4 100 440 80 440 {}
B 5 97.5 437.5 102.5 442.5 {name=B_B[2] dir=out}
T {B_B[2]} 76 434 0 1 0.2 0.2 {}
L 4 100 460 80 460 {}
B 5 97.5 457.5 102.5 462.5 {name=B_B[3] dir=out}
T {B_B[3]} 76 454 0 1 0.2 0.2 {}
L 4 100 480 80 480 {}
B 5 97.5 477.5 102.5 482.5 {name=B_T[1] dir=out}
T {B_T[1]} 76 474 0 1 0.2 0.2 {}
L 4 100 500 80 500 {}
B 5 97.5 497.5 102.5 502.5 {name=B_T[2] dir=out}
T {B_T[2]} 76 494 0 1 0.2 0.2 {}
L 4 100 520 80 520 {}
B 5 97.5 517.5 102.5 522.5 {name=B_T[3] dir=out}
T {B_T[3]} 76 514 0 1 0.2 0.2 {}
L 4 100 540 80 540 {}
B 5 97.5 537.5 102.5 542.5 {name=B_T[4] dir=out}
T {B_T[4]} 76 534 0 1 0.2 0.2 {}
L 4 100 560 80 560 {}
B 5 97.5 557.5 102.5 562.5 {name=B_T[5] dir=out}
T {B_T[5]} 76 554 0 1 0.2 0.2 {}
L 4 100 580 80 580 {}
B 5 97.5 577.5 102.5 582.5 {name=B_T[6] dir=out}
T {B_T[6]} 76 574 0 1 0.2 0.2 {}
L 4 100 600 80 600 {}
B 5 97.5 597.5 102.5 602.5 {name=B_T[7] dir=out}
T {B_T[7]} 76 594 0 1 0.2 0.2 {}
L 4 100 620 80 620 {}
B 5 97.5 617.5 102.5 622.5 {name=B_T[8] dir=out}
T {B_T[8]} 76 614 0 1 0.2 0.2 {}
L 4 100 640 80 640 {}
B 5 97.5 637.5 102.5 642.5 {name=B_T[9] dir=out}
T {B_T[9]} 76 634 0 1 0.2 0.2 {}
L 4 100 660 80 660 {}
B 5 97.5 657.5 102.5 662.5 {name=B_T[10] dir=out}
T {B_T[10]} 76 654 0 1 0.2 0.2 {}
L 4 100 680 80 680 {}
B 5 97.5 677.5 102.5 682.5 {name=B_T[11] dir=out}
T {B_T[11]} 76 674 0 1 0.2 0.2 {}
L 4 100 700 80 700 {}
B 5 97.5 697.5 102.5 702.5 {name=B_T[12] dir=out}
T {B_T[12]} 76 694 0 1 0.2 0.2 {}
L 4 100 720 80 720 {}
B 5 97.5 717.5 102.5 722.5 {name=B_T[13] dir=out}
T {B_T[13]} 76 714 0 1 0.2 0.2 {}
L 4 100 740 80 740 {}
B 5 97.5 737.5 102.5 742.5 {name=B_T[14] dir=out}
T {B_T[14]} 76 734 0 1 0.2 0.2 {}
L 4 100 760 80 760 {}
B 5 97.5 757.5 102.5 762.5 {name=B_T[15] dir=out}
T {B_T[15]} 76 754 0 1 0.2 0.2 {}
L 4 0 -20 0 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VDD dir=inout}
T {VDD} 4 -34 0 0 0.2 0.2 {}
L 4 0 780 0 800 {}
B 5 -2.5 797.5 2.5 802.5 {name=VSS dir=inout}
T {VSS} 4 796 0 0 0.2 0.2 {}
T {@symname} -70 360 0 0 0.25 0.25 {}
T {@name} 85 -15 0 0 0.2 0.2 {}
T {generated by larvix.blockschematic (make block-schematic) from build/logic/results/ihp-sg13g2/ampdac_logic/base/6_final.v; do not edit} -80 810 0 0 0.1 0.1 {}
