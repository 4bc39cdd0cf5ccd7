v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 540 60 540 {}
L 4 -60 -20 -60 540 {}
L 4 60 -20 60 540 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RSEL0 dir=inout sim_pinnumber=1}
L 7 -80 0 -60 0 {}
T {RSEL0} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RSEL1 dir=inout sim_pinnumber=2}
L 7 -80 20 -60 20 {}
T {RSEL1} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RSEL2 dir=inout sim_pinnumber=3}
L 7 -80 40 -60 40 {}
T {RSEL2} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RSEL3 dir=inout sim_pinnumber=4}
L 7 -80 60 -60 60 {}
T {RSEL3} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=RSEL4 dir=inout sim_pinnumber=5}
L 7 -80 80 -60 80 {}
T {RSEL4} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=RSEL5 dir=inout sim_pinnumber=6}
L 7 -80 100 -60 100 {}
T {RSEL5} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=RSEL6 dir=inout sim_pinnumber=7}
L 7 -80 120 -60 120 {}
T {RSEL6} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=RSEL7 dir=inout sim_pinnumber=8}
L 7 -80 140 -60 140 {}
T {RSEL7} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=WSEL0 dir=inout sim_pinnumber=9}
L 7 -80 160 -60 160 {}
T {WSEL0} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=WSEL1 dir=inout sim_pinnumber=10}
L 7 -80 180 -60 180 {}
T {WSEL1} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=WSEL2 dir=inout sim_pinnumber=11}
L 7 -80 200 -60 200 {}
T {WSEL2} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=WSEL3 dir=inout sim_pinnumber=12}
L 7 -80 220 -60 220 {}
T {WSEL3} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=WSEL4 dir=inout sim_pinnumber=13}
L 7 -80 240 -60 240 {}
T {WSEL4} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=WSEL5 dir=inout sim_pinnumber=14}
L 7 -80 260 -60 260 {}
T {WSEL5} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=WSEL6 dir=inout sim_pinnumber=15}
L 7 -80 280 -60 280 {}
T {WSEL6} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=WSEL7 dir=inout sim_pinnumber=16}
L 7 -80 300 -60 300 {}
T {WSEL7} -55 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=PCB dir=inout sim_pinnumber=17}
L 7 -80 320 -60 320 {}
T {PCB} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=WE dir=inout sim_pinnumber=18}
L 7 -80 340 -60 340 {}
T {WE} -55 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=D0 dir=inout sim_pinnumber=19}
L 7 -80 360 -60 360 {}
T {D0} -55 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=D1 dir=inout sim_pinnumber=20}
L 7 -80 380 -60 380 {}
T {D1} -55 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=D2 dir=inout sim_pinnumber=21}
L 7 -80 400 -60 400 {}
T {D2} -55 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=D3 dir=inout sim_pinnumber=22}
L 7 -80 420 -60 420 {}
T {D3} -55 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=D4 dir=inout sim_pinnumber=23}
L 7 -80 440 -60 440 {}
T {D4} -55 434 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=D5 dir=inout sim_pinnumber=24}
L 7 -80 460 -60 460 {}
T {D5} -55 454 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=D6 dir=inout sim_pinnumber=25}
L 7 -80 480 -60 480 {}
T {D6} -55 474 0 0 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=D7 dir=inout sim_pinnumber=26}
L 7 -80 500 -60 500 {}
T {D7} -55 494 0 0 0.15 0.15 {}
B 5 -82.5 517.5 -77.5 522.5 {name=SAE dir=inout sim_pinnumber=27}
L 7 -80 520 -60 520 {}
T {SAE} -55 514 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT0 dir=inout sim_pinnumber=28}
L 7 80 0 60 0 {}
T {OUT0} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT1 dir=inout sim_pinnumber=29}
L 7 80 20 60 20 {}
T {OUT1} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=OUT2 dir=inout sim_pinnumber=30}
L 7 80 40 60 40 {}
T {OUT2} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=OUT3 dir=inout sim_pinnumber=31}
L 7 80 60 60 60 {}
T {OUT3} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=OUT4 dir=inout sim_pinnumber=32}
L 7 80 80 60 80 {}
T {OUT4} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=OUT5 dir=inout sim_pinnumber=33}
L 7 80 100 60 100 {}
T {OUT5} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=OUT6 dir=inout sim_pinnumber=34}
L 7 80 120 60 120 {}
T {OUT6} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=OUT7 dir=inout sim_pinnumber=35}
L 7 80 140 60 140 {}
T {OUT7} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=OUTB0 dir=inout sim_pinnumber=36}
L 7 80 160 60 160 {}
T {OUTB0} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=OUTB1 dir=inout sim_pinnumber=37}
L 7 80 180 60 180 {}
T {OUTB1} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=OUTB2 dir=inout sim_pinnumber=38}
L 7 80 200 60 200 {}
T {OUTB2} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=OUTB3 dir=inout sim_pinnumber=39}
L 7 80 220 60 220 {}
T {OUTB3} 55 214 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=OUTB4 dir=inout sim_pinnumber=40}
L 7 80 240 60 240 {}
T {OUTB4} 55 234 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=OUTB5 dir=inout sim_pinnumber=41}
L 7 80 260 60 260 {}
T {OUTB5} 55 254 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=OUTB6 dir=inout sim_pinnumber=42}
L 7 80 280 60 280 {}
T {OUTB6} 55 274 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=OUTB7 dir=inout sim_pinnumber=43}
L 7 80 300 60 300 {}
T {OUTB7} 55 294 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=VDD dir=inout sim_pinnumber=44}
L 7 80 320 60 320 {}
T {VDD} 55 314 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=VSS dir=inout sim_pinnumber=45}
L 7 80 340 60 340 {}
T {VSS} 55 334 0 1 0.15 0.15 {}
T {@symname} -30 545 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
