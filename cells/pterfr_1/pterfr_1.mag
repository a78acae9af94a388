magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 3392 2834
rect -2000 -2044 3344 -1650
<< nwell >>
rect -48 350 1392 834
<< nmos >>
rect 232 96 258 126
rect 340 96 366 156
rect 550 96 576 126
rect 664 96 690 126
rect 874 96 900 156
rect 976 96 1002 156
rect 1078 96 1104 156
rect 1180 96 1206 156
<< pmos >>
rect 136 412 162 572
rect 238 412 264 472
rect 340 412 366 472
rect 550 412 576 442
rect 664 412 690 442
rect 874 412 900 472
rect 976 412 1002 472
rect 1078 412 1104 472
rect 1180 412 1206 472
<< ndiff >>
rect 158 142 218 156
rect 158 110 172 142
rect 204 126 218 142
rect 272 142 340 156
rect 272 126 286 142
rect 204 110 232 126
rect 158 96 232 110
rect 258 110 286 126
rect 318 110 340 142
rect 258 96 340 110
rect 366 142 434 156
rect 366 110 388 142
rect 420 110 434 142
rect 366 96 434 110
rect 476 142 536 156
rect 476 110 490 142
rect 522 126 536 142
rect 590 142 650 156
rect 590 126 604 142
rect 522 110 550 126
rect 476 96 550 110
rect 576 110 604 126
rect 636 126 650 142
rect 704 142 764 156
rect 704 126 718 142
rect 636 110 664 126
rect 576 96 664 110
rect 690 110 718 126
rect 750 110 764 142
rect 690 96 764 110
rect 806 142 874 156
rect 806 110 820 142
rect 852 110 874 142
rect 806 96 874 110
rect 900 142 976 156
rect 900 110 922 142
rect 954 110 976 142
rect 900 96 976 110
rect 1002 142 1078 156
rect 1002 110 1024 142
rect 1056 110 1078 142
rect 1002 96 1078 110
rect 1104 142 1180 156
rect 1104 110 1126 142
rect 1158 110 1180 142
rect 1104 96 1180 110
rect 1206 142 1274 156
rect 1206 110 1228 142
rect 1260 110 1274 142
rect 1206 96 1274 110
<< pdiff >>
rect 24 542 136 572
rect 24 510 82 542
rect 114 510 136 542
rect 24 458 136 510
rect 24 426 82 458
rect 114 426 136 458
rect 24 412 136 426
rect 162 472 212 572
rect 162 458 238 472
rect 162 426 184 458
rect 216 426 238 458
rect 162 412 238 426
rect 264 458 340 472
rect 264 426 286 458
rect 318 426 340 458
rect 264 412 340 426
rect 366 458 434 472
rect 366 426 388 458
rect 420 426 434 458
rect 366 412 434 426
rect 476 458 536 472
rect 476 426 490 458
rect 522 442 536 458
rect 590 458 650 472
rect 590 442 604 458
rect 522 426 550 442
rect 476 412 550 426
rect 576 426 604 442
rect 636 442 650 458
rect 704 458 764 472
rect 704 442 718 458
rect 636 426 664 442
rect 576 412 664 426
rect 690 426 718 442
rect 750 426 764 458
rect 690 412 764 426
rect 806 458 874 472
rect 806 426 820 458
rect 852 426 874 458
rect 806 412 874 426
rect 900 412 976 472
rect 1002 458 1078 472
rect 1002 426 1024 458
rect 1056 426 1078 458
rect 1002 412 1078 426
rect 1104 412 1180 472
rect 1206 458 1320 472
rect 1206 426 1228 458
rect 1260 426 1320 458
rect 1206 412 1320 426
<< ndiffc >>
rect 172 110 204 142
rect 286 110 318 142
rect 388 110 420 142
rect 490 110 522 142
rect 604 110 636 142
rect 718 110 750 142
rect 820 110 852 142
rect 922 110 954 142
rect 1024 110 1056 142
rect 1126 110 1158 142
rect 1228 110 1260 142
<< pdiffc >>
rect 82 510 114 542
rect 82 426 114 458
rect 184 426 216 458
rect 286 426 318 458
rect 388 426 420 458
rect 490 426 522 458
rect 604 426 636 458
rect 718 426 750 458
rect 820 426 852 458
rect 1024 426 1056 458
rect 1228 426 1260 458
<< psubdiff >>
rect 0 16 1344 30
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
rect 1216 -16 1280 16
rect 1312 -16 1344 16
rect 0 -30 1344 -16
<< nsubdiff >>
rect 0 772 1344 786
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
rect 1216 740 1280 772
rect 1312 740 1344 772
rect 0 726 1344 740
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
rect 1280 -16 1312 16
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
rect 1280 740 1312 772
<< poly >>
rect 650 668 710 682
rect 204 632 264 646
rect 136 572 162 608
rect 204 600 218 632
rect 250 600 264 632
rect 650 636 664 668
rect 696 636 710 668
rect 650 622 710 636
rect 834 668 900 682
rect 834 636 848 668
rect 880 636 900 668
rect 834 622 900 636
rect 204 586 264 600
rect 238 472 264 586
rect 550 600 614 614
rect 550 568 568 600
rect 600 568 614 600
rect 550 554 614 568
rect 340 472 366 508
rect 550 442 576 554
rect 664 442 690 622
rect 874 472 900 622
rect 936 600 996 614
rect 936 568 950 600
rect 982 597 996 600
rect 982 571 1206 597
rect 982 568 996 571
rect 936 554 996 568
rect 976 472 1002 508
rect 1078 472 1104 508
rect 1180 472 1206 571
rect 136 260 162 412
rect 238 320 264 412
rect 86 246 162 260
rect 86 214 100 246
rect 132 214 162 246
rect 86 200 162 214
rect 232 294 264 320
rect 232 126 258 294
rect 340 244 366 412
rect 550 376 576 412
rect 664 376 690 412
rect 402 309 462 323
rect 402 277 416 309
rect 448 306 462 309
rect 448 280 690 306
rect 448 277 462 280
rect 402 263 462 277
rect 300 230 366 244
rect 300 198 314 230
rect 346 227 366 230
rect 346 201 576 227
rect 346 198 366 201
rect 300 184 366 198
rect 340 156 366 184
rect 550 126 576 201
rect 664 126 690 280
rect 874 156 900 412
rect 976 350 1002 412
rect 976 336 1042 350
rect 976 304 996 336
rect 1028 304 1042 336
rect 976 290 1042 304
rect 976 156 1002 290
rect 1078 244 1104 412
rect 1038 230 1104 244
rect 1038 198 1052 230
rect 1084 198 1104 230
rect 1038 184 1104 198
rect 1078 156 1104 184
rect 1180 156 1206 412
rect 232 60 258 96
rect 340 60 366 96
rect 550 60 576 96
rect 664 60 690 96
rect 874 60 900 96
rect 976 60 1002 96
rect 1078 60 1104 96
rect 1180 60 1206 96
<< polycont >>
rect 218 600 250 632
rect 664 636 696 668
rect 848 636 880 668
rect 568 568 600 600
rect 950 568 982 600
rect 100 214 132 246
rect 416 277 448 309
rect 314 198 346 230
rect 996 304 1028 336
rect 1052 198 1084 230
<< metal1 >>
rect 0 772 1344 800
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
rect 1216 740 1280 772
rect 1312 740 1344 772
rect 0 712 1344 740
rect 82 542 114 712
rect 82 458 114 510
rect 208 632 250 676
rect 208 600 218 632
rect 208 504 250 600
rect 82 416 114 426
rect 172 458 216 468
rect 172 426 184 458
rect 90 246 132 256
rect 90 214 100 246
rect 90 100 132 214
rect 172 230 216 426
rect 286 458 318 712
rect 490 636 664 668
rect 696 636 848 668
rect 880 636 890 668
rect 286 416 318 426
rect 388 458 420 468
rect 388 319 420 426
rect 490 458 522 636
rect 950 600 982 610
rect 558 568 568 600
rect 600 568 950 600
rect 388 309 448 319
rect 388 277 416 309
rect 388 267 448 277
rect 314 230 346 240
rect 172 198 314 230
rect 172 142 216 198
rect 314 188 346 198
rect 204 110 216 142
rect 172 100 216 110
rect 286 142 318 152
rect 286 44 318 110
rect 388 142 420 267
rect 388 100 420 110
rect 490 142 522 426
rect 599 458 641 468
rect 599 426 604 458
rect 636 426 641 458
rect 599 398 641 426
rect 599 358 600 398
rect 640 358 641 398
rect 599 349 641 358
rect 718 458 750 568
rect 950 558 982 568
rect 490 100 522 110
rect 604 142 636 152
rect 604 44 636 110
rect 718 142 750 426
rect 810 458 852 468
rect 810 426 820 458
rect 810 230 852 426
rect 1024 458 1056 712
rect 1024 416 1056 426
rect 1228 458 1260 468
rect 996 336 1028 346
rect 1228 336 1260 426
rect 1028 304 1260 336
rect 996 294 1028 304
rect 1052 230 1084 240
rect 810 198 1052 230
rect 718 100 750 110
rect 820 142 852 152
rect 820 44 852 110
rect 922 142 954 198
rect 1052 188 1084 198
rect 922 100 954 110
rect 1024 142 1056 152
rect 1024 44 1056 110
rect 1126 142 1168 304
rect 1158 110 1168 142
rect 1126 100 1168 110
rect 1228 142 1260 152
rect 1228 44 1260 110
rect 0 16 1344 44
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
rect 1216 -16 1280 16
rect 1312 -16 1344 16
rect 0 -44 1344 -16
<< via1 >>
rect 600 358 640 398
<< metal2 >>
rect 0 398 1344 408
rect 0 358 600 398
rect 640 358 1344 398
rect 0 348 1344 358
<< labels >>
rlabel metal1 208 504 250 676 0 D
port 1 nsew signal input
rlabel metal1 90 100 132 256 0 RESET_B
port 2 nsew signal input
rlabel metal2 0 348 1344 408 0 PC
port 3 nsew clock input abutment
rlabel metal1 1126 100 1168 336 0 Q
port 4 nsew signal output
rlabel metal1 810 198 852 468 0 Q_N
port 5 nsew signal output
rlabel metal1 0 712 1344 800 0 VDD
port 6 nsew power bidirectional abutment
rlabel metal1 0 -44 1344 44 0 VSS
port 7 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1344 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
