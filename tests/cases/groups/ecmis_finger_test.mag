magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< pwell >>
rect -20 -60 330 160
<< nmos >>
rect 54 0 84 130
rect 138 0 168 130
rect 222 0 252 130
<< ndiff >>
rect 0 0 54 130
rect 84 0 138 130
rect 168 0 222 130
rect 252 0 306 130
<< ndiffc >>
rect 10 10 44 44
rect 94 86 128 120
rect 178 10 212 44
rect 262 86 296 120
<< poly >>
rect 54 -26 84 0
rect 138 -26 168 0
rect 222 -26 252 0
rect 54 130 84 170
rect 138 130 168 170
rect 222 130 252 250
rect 44 170 94 226
rect 128 170 178 226
rect 212 250 262 306
<< polycont >>
rect 52 180 86 214
rect 136 180 170 214
rect 220 260 254 294
<< locali >>
rect 0 -40 306 -6
rect 10 -6 44 44
rect 178 -6 212 44
rect 94 86 296 120
rect 52 180 170 214
rect 220 260 254 294
<< labels >>
flabel locali s 0 -40 34 -6 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional
flabel locali s 94 86 128 120 0 FreeSans 200 0 0 0 Y
port 3 nsew signal output
flabel locali s 52 180 86 214 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 220 260 254 294 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel pwell s 0 140 34 150 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
<< end >>
