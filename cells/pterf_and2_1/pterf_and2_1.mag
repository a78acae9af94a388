magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 3296 2834
rect -2000 -2044 3248 -1650
<< nwell >>
rect -48 350 1296 834
<< nmos >>
rect 98 96 124 126
rect 212 96 238 126
rect 320 96 346 156
rect 404 96 430 156
rect 772 96 798 156
rect 874 96 900 156
rect 976 96 1002 156
rect 1078 96 1104 156
<< pmos >>
rect 212 412 238 442
rect 326 412 352 442
rect 772 412 798 472
rect 874 412 900 472
rect 976 412 1002 472
rect 1078 412 1104 472
<< ndiff >>
rect 24 142 84 156
rect 24 110 38 142
rect 70 126 84 142
rect 138 142 198 156
rect 138 126 152 142
rect 70 110 98 126
rect 24 96 98 110
rect 124 110 152 126
rect 184 126 198 142
rect 252 142 320 156
rect 252 126 266 142
rect 184 110 212 126
rect 124 96 212 110
rect 238 110 266 126
rect 298 110 320 142
rect 238 96 320 110
rect 346 96 404 156
rect 430 142 498 156
rect 430 110 452 142
rect 484 110 498 142
rect 430 96 498 110
rect 704 142 772 156
rect 704 110 718 142
rect 750 110 772 142
rect 704 96 772 110
rect 798 142 874 156
rect 798 110 820 142
rect 852 110 874 142
rect 798 96 874 110
rect 900 142 976 156
rect 900 110 922 142
rect 954 110 976 142
rect 900 96 976 110
rect 1002 142 1078 156
rect 1002 110 1024 142
rect 1056 110 1078 142
rect 1002 96 1078 110
rect 1104 142 1172 156
rect 1104 110 1126 142
rect 1158 110 1172 142
rect 1104 96 1172 110
<< pdiff >>
rect 24 458 198 472
rect 24 426 152 458
rect 184 442 198 458
rect 252 458 312 472
rect 252 442 266 458
rect 184 426 212 442
rect 24 412 212 426
rect 238 426 266 442
rect 298 442 312 458
rect 366 458 498 472
rect 366 442 452 458
rect 298 426 326 442
rect 238 412 326 426
rect 352 426 452 442
rect 484 426 498 458
rect 352 412 498 426
rect 704 458 772 472
rect 704 426 718 458
rect 750 426 772 458
rect 704 412 772 426
rect 798 412 874 472
rect 900 458 976 472
rect 900 426 922 458
rect 954 426 976 458
rect 900 412 976 426
rect 1002 412 1078 472
rect 1104 458 1224 472
rect 1104 426 1126 458
rect 1158 426 1224 458
rect 1104 412 1224 426
<< ndiffc >>
rect 38 110 70 142
rect 152 110 184 142
rect 266 110 298 142
rect 452 110 484 142
rect 718 110 750 142
rect 820 110 852 142
rect 922 110 954 142
rect 1024 110 1056 142
rect 1126 110 1158 142
<< pdiffc >>
rect 152 426 184 458
rect 266 426 298 458
rect 452 426 484 458
rect 718 426 750 458
rect 922 426 954 458
rect 1126 426 1158 458
<< psubdiff >>
rect 0 16 1248 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -30 1248 -16
<< nsubdiff >>
rect 0 772 1248 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 726 1248 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
<< poly >>
rect 312 668 372 682
rect 312 636 326 668
rect 358 636 372 668
rect 312 622 372 636
rect 732 668 798 682
rect 732 636 746 668
rect 778 636 798 668
rect 732 622 798 636
rect 212 600 276 614
rect 212 568 230 600
rect 262 568 276 600
rect 212 554 276 568
rect 212 442 238 554
rect 326 442 352 622
rect 772 472 798 622
rect 834 600 894 614
rect 834 568 848 600
rect 880 597 894 600
rect 880 571 1104 597
rect 880 568 894 571
rect 834 554 894 568
rect 874 472 900 508
rect 976 472 1002 508
rect 1078 472 1104 571
rect 212 376 238 412
rect 326 376 352 412
rect 64 230 124 244
rect 64 198 78 230
rect 110 198 124 230
rect 64 184 124 198
rect 98 126 124 184
rect 212 230 272 244
rect 212 198 226 230
rect 258 198 272 230
rect 212 184 272 198
rect 308 230 368 244
rect 308 198 322 230
rect 354 198 368 230
rect 512 230 572 244
rect 512 210 526 230
rect 308 184 368 198
rect 404 198 526 210
rect 558 198 572 230
rect 404 184 572 198
rect 212 126 238 184
rect 320 156 346 184
rect 404 156 430 184
rect 772 156 798 412
rect 874 350 900 412
rect 874 336 940 350
rect 874 304 894 336
rect 926 304 940 336
rect 874 290 940 304
rect 874 156 900 290
rect 976 244 1002 412
rect 936 230 1002 244
rect 936 198 950 230
rect 982 198 1002 230
rect 936 184 1002 198
rect 976 156 1002 184
rect 1078 156 1104 412
rect 98 60 124 96
rect 212 60 238 96
rect 320 60 346 96
rect 404 60 430 96
rect 772 60 798 96
rect 874 60 900 96
rect 976 60 1002 96
rect 1078 60 1104 96
<< polycont >>
rect 326 636 358 668
rect 746 636 778 668
rect 230 568 262 600
rect 848 568 880 600
rect 78 198 110 230
rect 226 198 258 230
rect 322 198 354 230
rect 526 198 558 230
rect 894 304 926 336
rect 950 198 982 230
<< metal1 >>
rect 0 772 1248 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 712 1248 740
rect 152 636 326 668
rect 358 636 746 668
rect 778 636 788 668
rect 152 458 184 636
rect 848 600 880 610
rect 220 568 230 600
rect 262 568 848 600
rect 68 230 110 296
rect 68 198 78 230
rect 68 188 110 198
rect 38 142 70 152
rect 38 44 70 110
rect 152 142 184 426
rect 261 458 303 468
rect 261 426 266 458
rect 298 426 303 458
rect 261 398 303 426
rect 261 358 262 398
rect 302 358 303 398
rect 261 349 303 358
rect 452 458 484 568
rect 848 558 880 568
rect 226 230 268 296
rect 258 198 268 230
rect 226 188 268 198
rect 322 230 364 296
rect 354 198 364 230
rect 322 188 364 198
rect 152 100 184 110
rect 266 142 298 152
rect 266 44 298 110
rect 452 142 484 426
rect 708 458 750 468
rect 708 426 718 458
rect 520 230 562 296
rect 520 198 526 230
rect 558 198 562 230
rect 708 230 750 426
rect 922 458 954 712
rect 922 416 954 426
rect 1126 458 1158 468
rect 894 336 926 346
rect 1126 336 1158 426
rect 926 304 1158 336
rect 894 294 926 304
rect 950 230 982 240
rect 708 198 950 230
rect 520 188 562 198
rect 452 100 484 110
rect 718 142 750 152
rect 718 44 750 110
rect 820 142 852 198
rect 950 188 982 198
rect 820 100 852 110
rect 922 142 954 152
rect 922 44 954 110
rect 1024 142 1066 304
rect 1056 110 1066 142
rect 1024 100 1066 110
rect 1126 142 1158 152
rect 1126 44 1158 110
rect 0 16 1248 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -44 1248 -16
<< via1 >>
rect 262 358 302 398
<< metal2 >>
rect 0 398 1248 408
rect 0 358 262 398
rect 302 358 1248 398
rect 0 348 1248 358
<< labels >>
rlabel metal1 520 188 562 296 0 at
port 1 nsew signal input
rlabel metal1 226 188 268 296 0 af
port 2 nsew signal input
rlabel metal1 322 188 364 296 0 bt
port 3 nsew signal input
rlabel metal1 68 188 110 296 0 bf
port 4 nsew signal input
rlabel metal2 0 348 1248 408 0 PC
port 5 nsew clock input abutment
rlabel metal1 1024 100 1066 336 0 Q
port 6 nsew signal output
rlabel metal1 708 198 750 468 0 Q_N
port 7 nsew signal output
rlabel metal1 0 712 1248 800 0 VDD
port 8 nsew power bidirectional abutment
rlabel metal1 0 -44 1248 44 0 VSS
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1248 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
