magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2310 2396
<< nwell >>
rect -38 261 1050 827
<< pwell >>
rect 0 827 1012 1088
rect 0 0 1012 261
<< scnmos >>
rect 123 911 153 1041
rect 215 911 245 1041
rect 353 957 383 1041
rect 491 911 521 1041
rect 721 957 751 1041
rect 859 911 889 1041
rect 123 47 153 177
rect 215 47 245 177
<< scpmoshvt >>
rect 169 591 199 675
rect 261 591 291 675
rect 353 591 383 675
rect 583 591 613 675
rect 813 591 843 719
rect 123 297 153 497
rect 215 297 245 497
rect 491 413 521 497
<< ndiff >>
rect 63 969 123 1041
rect 63 935 75 969
rect 109 935 123 969
rect 63 911 123 935
rect 153 911 215 1041
rect 245 1033 353 1041
rect 245 999 259 1033
rect 293 999 353 1033
rect 245 957 353 999
rect 383 957 491 1041
rect 245 911 305 957
rect 431 911 491 957
rect 521 969 581 1041
rect 521 935 535 969
rect 569 935 581 969
rect 661 1003 721 1041
rect 661 969 673 1003
rect 707 969 721 1003
rect 661 957 721 969
rect 751 957 859 1041
rect 521 911 581 935
rect 799 911 859 957
rect 889 1033 949 1041
rect 889 999 903 1033
rect 937 999 949 1033
rect 889 965 949 999
rect 889 931 903 965
rect 937 931 949 965
rect 889 911 949 931
rect 63 89 123 177
rect 63 55 75 89
rect 109 55 123 89
rect 63 47 123 55
rect 153 153 215 177
rect 153 119 167 153
rect 201 119 215 153
rect 153 47 215 119
rect 245 157 305 177
rect 245 123 259 157
rect 293 123 305 157
rect 245 89 305 123
rect 245 55 259 89
rect 293 55 305 89
rect 245 47 305 55
<< pdiff >>
rect 109 663 169 675
rect 109 629 121 663
rect 155 629 169 663
rect 109 591 169 629
rect 199 633 261 675
rect 199 599 213 633
rect 247 599 261 633
rect 199 591 261 599
rect 291 663 353 675
rect 291 629 305 663
rect 339 629 353 663
rect 291 591 353 629
rect 383 663 443 675
rect 383 629 397 663
rect 431 629 443 663
rect 383 591 443 629
rect 523 663 583 675
rect 523 629 535 663
rect 569 629 583 663
rect 523 591 583 629
rect 613 633 673 675
rect 613 599 627 633
rect 661 599 673 633
rect 613 591 673 599
rect 753 633 813 719
rect 753 599 765 633
rect 799 599 813 633
rect 753 591 813 599
rect 843 701 949 719
rect 843 667 903 701
rect 937 667 949 701
rect 843 633 949 667
rect 843 599 903 633
rect 937 599 949 633
rect 843 591 949 599
rect 63 489 123 497
rect 63 455 75 489
rect 109 455 123 489
rect 63 297 123 455
rect 153 425 215 497
rect 153 391 167 425
rect 201 391 215 425
rect 153 357 215 391
rect 153 323 167 357
rect 201 323 215 357
rect 153 297 215 323
rect 245 489 305 497
rect 245 455 259 489
rect 293 455 305 489
rect 245 421 305 455
rect 245 387 259 421
rect 293 387 305 421
rect 385 459 491 497
rect 385 425 397 459
rect 431 425 491 459
rect 385 413 491 425
rect 521 489 581 497
rect 521 455 535 489
rect 569 455 581 489
rect 521 413 581 455
rect 245 353 305 387
rect 245 319 259 353
rect 293 319 305 353
rect 245 297 305 319
<< ndiffc >>
rect 75 935 109 969
rect 259 999 293 1033
rect 535 935 569 969
rect 673 969 707 1003
rect 903 999 937 1033
rect 903 931 937 965
rect 75 55 109 89
rect 167 119 201 153
rect 259 123 293 157
rect 259 55 293 89
<< pdiffc >>
rect 121 629 155 663
rect 213 599 247 633
rect 305 629 339 663
rect 397 629 431 663
rect 535 629 569 663
rect 627 599 661 633
rect 765 599 799 633
rect 903 667 937 701
rect 903 599 937 633
rect 75 455 109 489
rect 167 391 201 425
rect 167 323 201 357
rect 259 455 293 489
rect 259 387 293 421
rect 397 425 431 459
rect 535 455 569 489
rect 259 319 293 353
<< poly >>
rect 123 1041 153 1067
rect 215 1041 245 1067
rect 353 1041 383 1067
rect 491 1041 521 1067
rect 721 1041 751 1067
rect 859 1041 889 1067
rect 123 775 153 911
rect 215 883 245 911
rect 353 883 383 957
rect 491 883 521 911
rect 721 899 751 957
rect 203 867 257 883
rect 203 833 213 867
rect 247 865 257 867
rect 341 867 395 883
rect 247 833 291 865
rect 203 817 291 833
rect 341 833 351 867
rect 385 833 395 867
rect 341 817 395 833
rect 479 867 533 883
rect 479 833 489 867
rect 523 833 533 867
rect 479 817 533 833
rect 675 869 751 899
rect 123 765 217 775
rect 123 733 167 765
rect 151 731 167 733
rect 201 731 217 765
rect 151 721 217 731
rect 169 675 199 721
rect 261 675 291 817
rect 353 729 383 817
rect 675 729 705 869
rect 859 816 889 911
rect 801 800 889 816
rect 801 766 811 800
rect 845 767 889 800
rect 845 766 855 767
rect 801 750 855 766
rect 353 699 705 729
rect 813 719 843 750
rect 353 675 383 699
rect 583 675 613 699
rect 169 565 199 591
rect 261 565 291 591
rect 353 565 383 591
rect 583 565 613 591
rect 813 565 843 591
rect 123 497 153 523
rect 215 497 245 523
rect 491 497 521 523
rect 491 373 521 413
rect 479 357 533 373
rect 479 323 489 357
rect 523 323 533 357
rect 479 307 533 323
rect 123 253 153 297
rect 215 253 245 297
rect 381 255 447 265
rect 381 253 397 255
rect 123 223 397 253
rect 123 177 153 223
rect 215 177 245 223
rect 381 221 397 223
rect 431 221 447 255
rect 381 211 447 221
rect 123 21 153 47
rect 215 21 245 47
<< polycont >>
rect 213 833 247 867
rect 351 833 385 867
rect 489 833 523 867
rect 167 731 201 765
rect 811 766 845 800
rect 489 323 523 357
rect 397 221 431 255
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1012 1105
rect 259 1033 293 1071
rect 903 1033 937 1071
rect 75 969 109 985
rect 259 983 293 999
rect 673 1003 707 1019
rect 535 969 569 985
rect 707 969 753 1003
rect 75 919 109 935
rect 443 883 477 935
rect 569 935 615 969
rect 673 953 753 969
rect 535 919 615 935
rect 213 867 247 883
rect 351 867 385 883
rect 305 833 351 867
rect 213 817 247 833
rect 351 817 385 833
rect 443 867 523 883
rect 443 833 489 867
rect 443 817 523 833
rect 167 765 201 781
rect 167 715 201 731
rect 443 679 477 817
rect 581 799 615 919
rect 581 731 615 765
rect 121 663 155 679
rect 305 663 339 679
rect 121 613 155 629
rect 213 633 247 649
rect 305 613 339 629
rect 397 663 477 679
rect 431 629 477 663
rect 535 697 615 731
rect 719 697 753 953
rect 903 965 937 999
rect 903 915 937 931
rect 811 800 845 816
rect 811 750 845 765
rect 903 701 937 717
rect 535 663 569 697
rect 719 663 799 697
rect 397 613 431 629
rect 535 613 569 629
rect 627 633 661 649
rect 213 561 247 599
rect 627 561 661 599
rect 247 527 293 561
rect 75 489 109 527
rect 75 439 109 455
rect 259 489 293 527
rect 765 633 799 663
rect 535 489 569 527
rect 167 425 201 441
rect 167 357 201 391
rect 121 323 167 357
rect 121 307 201 323
rect 259 421 293 455
rect 259 353 293 387
rect 121 187 155 307
rect 259 303 293 319
rect 397 459 431 475
rect 535 439 569 455
rect 765 459 799 599
rect 903 633 937 667
rect 903 561 937 599
rect 397 255 431 425
rect 489 357 523 373
rect 489 307 523 323
rect 397 205 431 221
rect 121 153 201 187
rect 75 89 109 105
rect 167 103 201 119
rect 259 157 293 173
rect 75 17 109 55
rect 259 89 293 123
rect 259 17 293 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 75 935 109 969
rect 443 935 477 969
rect 167 731 201 765
rect 581 765 615 799
rect 121 629 155 663
rect 305 629 339 663
rect 811 766 845 799
rect 811 765 845 766
rect 75 527 109 561
rect 213 527 247 561
rect 535 527 569 561
rect 627 527 661 561
rect 167 323 201 357
rect 397 425 431 459
rect 903 527 937 561
rect 765 425 799 459
rect 489 323 523 357
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
<< metal1 >>
rect 0 1105 1012 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1012 1105
rect 0 1040 1012 1071
rect 69 969 115 981
rect 437 969 483 981
rect 69 935 75 969
rect 109 935 443 969
rect 477 935 483 969
rect 69 923 115 935
rect 437 923 483 935
rect 575 799 621 811
rect 805 799 851 811
rect 161 765 207 777
rect 575 765 581 799
rect 615 765 811 799
rect 845 765 851 799
rect 161 731 167 765
rect 201 753 621 765
rect 805 753 851 765
rect 201 731 615 753
rect 161 719 207 731
rect 109 663 167 669
rect 293 663 351 669
rect 109 629 121 663
rect 155 629 305 663
rect 339 629 351 663
rect 109 623 167 629
rect 293 623 351 629
rect 0 561 1012 592
rect 0 527 75 561
rect 109 527 213 561
rect 247 527 535 561
rect 569 527 627 561
rect 661 527 903 561
rect 937 527 1012 561
rect 0 496 1012 527
rect 385 459 443 465
rect 753 459 811 465
rect 385 425 397 459
rect 431 425 765 459
rect 799 425 811 459
rect 385 419 443 425
rect 753 419 811 425
rect 161 357 207 369
rect 483 357 529 369
rect 161 323 167 357
rect 201 323 489 357
rect 523 323 529 357
rect 161 311 207 323
rect 483 311 529 323
rect 0 17 1012 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali s 305 833 339 867 0 FreeSans 272 0 0 0 CLK
port 1 nsew clock input
flabel locali s 213 833 247 867 0 FreeSans 272 0 0 0 D
port 2 nsew signal input
flabel locali s 121 153 155 187 0 FreeSans 272 0 0 0 Q
port 7 nsew signal output
flabel metal1 s 0 -48 1012 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 496 1012 592 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel metal1 s 0 1040 1012 1136 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 1012 261 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 0 827 1012 1088 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1012 1088
string LEFclass CORE
string LEFsite anshift_dh
string LEFsymmetry X Y
<< end >>
