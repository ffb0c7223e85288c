magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797387910
<< nwell >>
rect -48 350 2064 834
<< nmos >>
rect 123 96 149 180
rect 291 96 317 180
rect 563 96 589 180
rect 731 96 757 180
rect 827 96 853 180
rect 995 96 1021 180
rect 1163 96 1189 180
rect 1331 96 1357 180
rect 1427 96 1453 180
rect 1699 96 1725 244
rect 1867 96 1893 180
<< pmos >>
rect 123 532 149 660
rect 291 532 317 660
rect 563 532 589 660
rect 731 532 757 660
rect 827 532 853 660
rect 995 532 1021 660
rect 1163 532 1189 660
rect 1331 532 1357 660
rect 1427 532 1453 660
rect 1699 436 1725 660
rect 1867 532 1893 660
<< ndiff >>
rect 1598 220 1699 244
rect 1598 188 1612 220
rect 1644 188 1699 220
rect 22 154 123 180
rect 22 122 36 154
rect 68 122 123 154
rect 22 96 123 122
rect 149 154 291 180
rect 149 122 204 154
rect 236 122 291 154
rect 149 96 291 122
rect 317 154 418 180
rect 317 122 372 154
rect 404 122 418 154
rect 317 96 418 122
rect 462 154 563 180
rect 462 122 476 154
rect 508 122 563 154
rect 462 96 563 122
rect 589 154 731 180
rect 589 122 644 154
rect 676 122 731 154
rect 589 96 731 122
rect 757 96 827 180
rect 853 154 995 180
rect 853 122 908 154
rect 940 122 995 154
rect 853 96 995 122
rect 1021 154 1163 180
rect 1021 122 1076 154
rect 1108 122 1163 154
rect 1021 96 1163 122
rect 1189 154 1331 180
rect 1189 122 1244 154
rect 1276 122 1331 154
rect 1189 96 1331 122
rect 1357 96 1427 180
rect 1453 154 1554 180
rect 1453 122 1508 154
rect 1540 122 1554 154
rect 1453 96 1554 122
rect 1598 152 1699 188
rect 1598 120 1612 152
rect 1644 120 1699 152
rect 1598 96 1699 120
rect 1725 220 1838 244
rect 1725 188 1780 220
rect 1812 188 1838 220
rect 1725 180 1838 188
rect 1725 152 1867 180
rect 1725 120 1780 152
rect 1812 120 1867 152
rect 1725 96 1867 120
rect 1893 154 1994 180
rect 1893 122 1948 154
rect 1980 122 1994 154
rect 1893 96 1994 122
<< pdiff >>
rect 22 646 123 660
rect 22 614 36 646
rect 68 614 123 646
rect 22 578 123 614
rect 22 546 36 578
rect 68 546 123 578
rect 22 532 123 546
rect 149 646 291 660
rect 149 614 204 646
rect 236 614 291 646
rect 149 578 291 614
rect 149 546 204 578
rect 236 546 291 578
rect 149 532 291 546
rect 317 646 418 660
rect 317 614 372 646
rect 404 614 418 646
rect 317 578 418 614
rect 317 546 372 578
rect 404 546 418 578
rect 317 532 418 546
rect 462 646 563 660
rect 462 614 476 646
rect 508 614 563 646
rect 462 578 563 614
rect 462 546 476 578
rect 508 546 563 578
rect 462 532 563 546
rect 589 646 731 660
rect 589 614 644 646
rect 676 614 731 646
rect 589 578 731 614
rect 589 546 644 578
rect 676 546 731 578
rect 589 532 731 546
rect 757 532 827 660
rect 853 646 995 660
rect 853 614 908 646
rect 940 614 995 646
rect 853 578 995 614
rect 853 546 908 578
rect 940 546 995 578
rect 853 532 995 546
rect 1021 646 1163 660
rect 1021 614 1076 646
rect 1108 614 1163 646
rect 1021 578 1163 614
rect 1021 546 1076 578
rect 1108 546 1163 578
rect 1021 532 1163 546
rect 1189 646 1331 660
rect 1189 614 1244 646
rect 1276 614 1331 646
rect 1189 578 1331 614
rect 1189 546 1244 578
rect 1276 546 1331 578
rect 1189 532 1331 546
rect 1357 532 1427 660
rect 1453 646 1554 660
rect 1453 614 1508 646
rect 1540 614 1554 646
rect 1453 578 1554 614
rect 1453 546 1508 578
rect 1540 546 1554 578
rect 1453 532 1554 546
rect 1598 632 1699 660
rect 1598 600 1612 632
rect 1644 600 1699 632
rect 1598 564 1699 600
rect 1598 532 1612 564
rect 1644 532 1699 564
rect 1598 496 1699 532
rect 1598 464 1612 496
rect 1644 464 1699 496
rect 1598 436 1699 464
rect 1725 632 1867 660
rect 1725 600 1780 632
rect 1812 600 1867 632
rect 1725 564 1867 600
rect 1725 532 1780 564
rect 1812 532 1867 564
rect 1893 646 1994 660
rect 1893 614 1948 646
rect 1980 614 1994 646
rect 1893 578 1994 614
rect 1893 546 1948 578
rect 1980 546 1994 578
rect 1893 532 1994 546
rect 1725 496 1838 532
rect 1725 464 1780 496
rect 1812 464 1838 496
rect 1725 436 1838 464
<< ndiffc >>
rect 1612 188 1644 220
rect 36 122 68 154
rect 204 122 236 154
rect 372 122 404 154
rect 476 122 508 154
rect 644 122 676 154
rect 908 122 940 154
rect 1076 122 1108 154
rect 1244 122 1276 154
rect 1508 122 1540 154
rect 1612 120 1644 152
rect 1780 188 1812 220
rect 1780 120 1812 152
rect 1948 122 1980 154
<< pdiffc >>
rect 36 614 68 646
rect 36 546 68 578
rect 204 614 236 646
rect 204 546 236 578
rect 372 614 404 646
rect 372 546 404 578
rect 476 614 508 646
rect 476 546 508 578
rect 644 614 676 646
rect 644 546 676 578
rect 908 614 940 646
rect 908 546 940 578
rect 1076 614 1108 646
rect 1076 546 1108 578
rect 1244 614 1276 646
rect 1244 546 1276 578
rect 1508 614 1540 646
rect 1508 546 1540 578
rect 1612 600 1644 632
rect 1612 532 1644 564
rect 1612 464 1644 496
rect 1780 600 1812 632
rect 1780 532 1812 564
rect 1948 614 1980 646
rect 1948 546 1980 578
rect 1780 464 1812 496
<< psubdiff >>
rect 0 16 2016 30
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
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2016 16
rect 0 -30 2016 -16
<< nsubdiff >>
rect 0 772 2016 786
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
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2016 772
rect 0 726 2016 740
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
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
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
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
<< poly >>
rect 123 660 149 696
rect 291 660 317 696
rect 563 660 589 696
rect 731 660 757 696
rect 827 660 853 696
rect 995 660 1021 696
rect 1163 660 1189 696
rect 1331 660 1357 696
rect 1427 660 1453 696
rect 1699 660 1725 696
rect 1867 660 1893 696
rect 123 312 149 532
rect 106 298 166 312
rect 106 266 120 298
rect 152 266 166 298
rect 291 268 317 532
rect 563 408 589 532
rect 731 504 757 532
rect 714 490 774 504
rect 714 458 728 490
rect 760 458 774 490
rect 714 444 774 458
rect 546 394 606 408
rect 546 362 560 394
rect 592 362 606 394
rect 546 348 606 362
rect 714 394 774 408
rect 714 362 728 394
rect 760 362 774 394
rect 714 348 774 362
rect 546 298 606 312
rect 106 252 166 266
rect 274 254 334 268
rect 123 180 149 252
rect 274 222 288 254
rect 320 222 334 254
rect 546 266 560 298
rect 592 266 606 298
rect 546 252 606 266
rect 274 208 334 222
rect 291 180 317 208
rect 563 180 589 252
rect 731 180 757 348
rect 827 268 853 532
rect 995 504 1021 532
rect 1163 504 1189 532
rect 978 490 1038 504
rect 978 458 992 490
rect 1024 458 1038 490
rect 978 444 1038 458
rect 1146 490 1206 504
rect 1146 458 1160 490
rect 1192 458 1206 490
rect 1146 444 1206 458
rect 810 254 870 268
rect 810 222 824 254
rect 856 222 870 254
rect 810 208 870 222
rect 827 180 853 208
rect 995 180 1021 444
rect 1331 408 1357 532
rect 1146 394 1206 408
rect 1146 362 1160 394
rect 1192 362 1206 394
rect 1146 348 1206 362
rect 1314 394 1374 408
rect 1314 362 1328 394
rect 1360 362 1374 394
rect 1314 348 1374 362
rect 1427 360 1453 532
rect 1163 180 1189 348
rect 1410 346 1470 360
rect 1699 350 1725 436
rect 1867 350 1893 532
rect 1410 314 1424 346
rect 1456 314 1470 346
rect 1314 298 1374 312
rect 1410 300 1470 314
rect 1682 336 1742 350
rect 1682 304 1696 336
rect 1728 304 1742 336
rect 1314 266 1328 298
rect 1360 266 1374 298
rect 1314 252 1374 266
rect 1331 180 1357 252
rect 1427 180 1453 300
rect 1682 290 1742 304
rect 1850 336 1910 350
rect 1850 304 1864 336
rect 1896 304 1910 336
rect 1850 290 1910 304
rect 1699 244 1725 290
rect 1867 180 1893 290
rect 123 60 149 96
rect 291 60 317 96
rect 563 60 589 96
rect 731 60 757 96
rect 827 60 853 96
rect 995 60 1021 96
rect 1163 60 1189 96
rect 1331 60 1357 96
rect 1427 60 1453 96
rect 1699 60 1725 96
rect 1867 60 1893 96
<< polycont >>
rect 120 266 152 298
rect 728 458 760 490
rect 560 362 592 394
rect 728 362 760 394
rect 288 222 320 254
rect 560 266 592 298
rect 992 458 1024 490
rect 1160 458 1192 490
rect 824 222 856 254
rect 1160 362 1192 394
rect 1328 362 1360 394
rect 1424 314 1456 346
rect 1696 304 1728 336
rect 1328 266 1360 298
rect 1864 304 1896 336
<< metal1 >>
rect 0 772 2016 800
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
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2016 772
rect 0 712 2016 740
rect 36 646 68 656
rect 36 578 68 614
rect 36 407 68 546
rect 204 646 236 712
rect 204 578 236 614
rect 204 536 236 546
rect 372 646 404 656
rect 372 578 404 614
rect 372 503 404 546
rect 476 646 508 656
rect 644 646 676 656
rect 476 578 508 614
rect 639 616 644 625
rect 908 646 940 712
rect 676 616 681 625
rect 639 576 640 616
rect 680 576 681 616
rect 639 567 644 576
rect 367 494 409 503
rect 367 454 368 494
rect 408 454 409 494
rect 367 445 409 454
rect 31 398 73 407
rect 31 358 32 398
rect 72 358 73 398
rect 31 349 73 358
rect 36 154 68 349
rect 106 302 166 312
rect 372 311 404 445
rect 106 262 116 302
rect 156 262 166 302
rect 367 302 409 311
rect 288 262 320 268
rect 106 252 166 262
rect 280 254 320 262
rect 280 222 288 254
rect 367 262 368 302
rect 408 262 409 302
rect 367 253 409 262
rect 36 112 68 122
rect 204 154 236 164
rect 204 44 236 122
rect 280 110 320 222
rect 372 154 404 253
rect 372 112 404 122
rect 476 154 508 546
rect 676 567 681 576
rect 1076 646 1108 656
rect 908 578 940 614
rect 546 398 606 408
rect 546 358 556 398
rect 596 358 606 398
rect 546 348 606 358
rect 546 302 606 312
rect 546 262 556 302
rect 596 262 606 302
rect 546 252 606 262
rect 476 112 508 122
rect 644 154 676 546
rect 987 616 1029 625
rect 987 576 988 616
rect 1028 576 1029 616
rect 987 567 1029 576
rect 1244 646 1276 656
rect 1076 578 1108 614
rect 908 536 940 546
rect 992 504 1024 567
rect 1239 616 1244 625
rect 1508 646 1540 712
rect 1276 616 1281 625
rect 1239 576 1240 616
rect 1280 576 1281 616
rect 1239 567 1244 576
rect 714 494 774 504
rect 714 454 724 494
rect 764 454 774 494
rect 714 444 774 454
rect 978 490 1038 504
rect 978 458 992 490
rect 1024 458 1038 490
rect 978 444 1038 458
rect 714 398 774 408
rect 714 358 724 398
rect 764 358 774 398
rect 714 348 774 358
rect 810 254 870 268
rect 810 222 824 254
rect 856 222 870 254
rect 810 208 870 222
rect 824 167 856 208
rect 1076 167 1108 546
rect 1276 567 1281 576
rect 1508 578 1540 614
rect 1146 494 1206 504
rect 1146 454 1156 494
rect 1196 454 1206 494
rect 1146 444 1206 454
rect 1146 398 1206 408
rect 1146 358 1156 398
rect 1196 358 1206 398
rect 1146 348 1206 358
rect 644 112 676 122
rect 819 158 861 167
rect 819 118 820 158
rect 860 118 861 158
rect 819 109 861 118
rect 908 154 940 164
rect 908 44 940 122
rect 1071 158 1113 167
rect 1071 118 1072 158
rect 1112 118 1113 158
rect 1071 109 1113 118
rect 1244 154 1276 546
rect 1508 536 1540 546
rect 1612 632 1644 642
rect 1780 632 1812 712
rect 1612 564 1644 600
rect 1691 616 1733 625
rect 1691 576 1692 616
rect 1732 576 1733 616
rect 1691 567 1733 576
rect 1948 646 1980 656
rect 1612 496 1644 532
rect 1314 398 1374 408
rect 1314 358 1324 398
rect 1364 358 1374 398
rect 1314 348 1374 358
rect 1410 346 1470 360
rect 1410 314 1424 346
rect 1456 314 1470 346
rect 1314 302 1374 312
rect 1314 262 1324 302
rect 1364 262 1374 302
rect 1410 300 1470 314
rect 1314 252 1374 262
rect 1424 167 1456 300
rect 1612 220 1644 464
rect 1696 350 1728 567
rect 1780 564 1812 600
rect 1859 616 1901 625
rect 1859 576 1860 616
rect 1900 576 1901 616
rect 1859 567 1901 576
rect 1948 578 1980 614
rect 1780 496 1812 532
rect 1780 454 1812 464
rect 1864 350 1896 567
rect 1682 336 1742 350
rect 1682 304 1696 336
rect 1728 304 1742 336
rect 1682 290 1742 304
rect 1850 336 1910 350
rect 1850 304 1864 336
rect 1896 304 1910 336
rect 1850 290 1910 304
rect 1244 112 1276 122
rect 1419 158 1461 167
rect 1419 118 1420 158
rect 1460 118 1461 158
rect 1419 109 1461 118
rect 1508 154 1540 164
rect 1508 44 1540 122
rect 1612 152 1644 188
rect 1612 110 1644 120
rect 1780 220 1812 230
rect 1780 152 1812 188
rect 1948 167 1980 546
rect 1780 44 1812 120
rect 1943 158 1985 167
rect 1943 118 1944 158
rect 1984 118 1985 158
rect 1943 109 1985 118
rect 0 16 2016 44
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
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2016 16
rect 0 -44 2016 -16
<< via1 >>
rect 640 614 644 616
rect 644 614 676 616
rect 676 614 680 616
rect 640 578 680 614
rect 640 576 644 578
rect 644 576 676 578
rect 676 576 680 578
rect 368 454 408 494
rect 32 358 72 398
rect 116 298 156 302
rect 116 266 120 298
rect 120 266 152 298
rect 152 266 156 298
rect 116 262 156 266
rect 368 262 408 302
rect 556 394 596 398
rect 556 362 560 394
rect 560 362 592 394
rect 592 362 596 394
rect 556 358 596 362
rect 556 298 596 302
rect 556 266 560 298
rect 560 266 592 298
rect 592 266 596 298
rect 556 262 596 266
rect 988 576 1028 616
rect 1240 614 1244 616
rect 1244 614 1276 616
rect 1276 614 1280 616
rect 1240 578 1280 614
rect 1240 576 1244 578
rect 1244 576 1276 578
rect 1276 576 1280 578
rect 724 490 764 494
rect 724 458 728 490
rect 728 458 760 490
rect 760 458 764 490
rect 724 454 764 458
rect 724 394 764 398
rect 724 362 728 394
rect 728 362 760 394
rect 760 362 764 394
rect 724 358 764 362
rect 1156 490 1196 494
rect 1156 458 1160 490
rect 1160 458 1192 490
rect 1192 458 1196 490
rect 1156 454 1196 458
rect 1156 394 1196 398
rect 1156 362 1160 394
rect 1160 362 1192 394
rect 1192 362 1196 394
rect 1156 358 1196 362
rect 820 118 860 158
rect 1072 154 1112 158
rect 1072 122 1076 154
rect 1076 122 1108 154
rect 1108 122 1112 154
rect 1072 118 1112 122
rect 1692 576 1732 616
rect 1324 394 1364 398
rect 1324 362 1328 394
rect 1328 362 1360 394
rect 1360 362 1364 394
rect 1324 358 1364 362
rect 1324 298 1364 302
rect 1324 266 1328 298
rect 1328 266 1360 298
rect 1360 266 1364 298
rect 1324 262 1364 266
rect 1860 576 1900 616
rect 1420 118 1460 158
rect 1944 154 1984 158
rect 1944 122 1948 154
rect 1948 122 1980 154
rect 1980 122 1984 154
rect 1944 118 1984 122
<< metal2 >>
rect 631 616 1037 618
rect 631 576 640 616
rect 680 576 988 616
rect 1028 576 1037 616
rect 631 574 1037 576
rect 1231 616 1909 618
rect 1231 576 1240 616
rect 1280 576 1692 616
rect 1732 576 1860 616
rect 1900 576 1909 616
rect 1231 574 1909 576
rect 359 494 1205 496
rect 359 454 368 494
rect 408 454 724 494
rect 764 454 1156 494
rect 1196 454 1205 494
rect 359 452 1205 454
rect 23 398 1373 400
rect 23 358 32 398
rect 72 358 556 398
rect 596 358 724 398
rect 764 358 1156 398
rect 1196 358 1324 398
rect 1364 358 1373 398
rect 23 356 1373 358
rect 107 302 1373 304
rect 107 262 116 302
rect 156 262 368 302
rect 408 262 556 302
rect 596 262 1324 302
rect 1364 262 1373 302
rect 107 260 1373 262
rect 811 158 1121 160
rect 811 118 820 158
rect 860 118 1072 158
rect 1112 118 1121 158
rect 811 116 1121 118
rect 1411 158 1993 160
rect 1411 118 1420 158
rect 1460 118 1944 158
rect 1984 118 1993 158
rect 1411 116 1993 118
<< labels >>
rlabel metal1 280 110 320 262 0 CLK
port 1 nsew signal input
rlabel metal1 476 140 508 620 0 D
port 2 nsew signal input
rlabel metal1 1612 140 1644 620 0 Q
port 3 nsew signal output
rlabel metal1 0 -44 2016 44 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 0 712 2016 800 0 VDD
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2016 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
