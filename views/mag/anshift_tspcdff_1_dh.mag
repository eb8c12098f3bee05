magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2034 2396
<< nwell >>
rect -38 261 774 827
<< pwell >>
rect 0 827 736 1088
rect 0 0 736 261
<< scnmos >>
rect 261 957 291 1041
rect 399 911 429 1041
rect 491 911 521 1041
rect 123 47 153 177
rect 261 47 291 131
rect 399 47 429 177
<< scpmoshvt >>
rect 169 591 199 791
rect 399 591 429 675
rect 491 591 521 675
rect 123 413 153 497
rect 353 413 383 497
rect 445 413 475 497
rect 537 413 567 497
<< ndiff >>
rect 201 1010 261 1041
rect 201 976 213 1010
rect 247 976 261 1010
rect 201 957 261 976
rect 291 957 399 1041
rect 339 911 399 957
rect 429 1027 491 1041
rect 429 993 443 1027
rect 477 993 491 1027
rect 429 959 491 993
rect 429 925 443 959
rect 477 925 491 959
rect 429 911 491 925
rect 521 1021 581 1041
rect 521 987 535 1021
rect 569 987 581 1021
rect 521 953 581 987
rect 521 919 535 953
rect 569 919 581 953
rect 521 911 581 919
rect 63 169 123 177
rect 63 135 75 169
rect 109 135 123 169
rect 63 101 123 135
rect 63 67 75 101
rect 109 67 123 101
rect 63 47 123 67
rect 153 163 213 177
rect 153 129 167 163
rect 201 131 213 163
rect 339 131 399 177
rect 201 129 261 131
rect 153 95 261 129
rect 153 61 167 95
rect 201 61 261 95
rect 153 47 261 61
rect 291 47 399 131
rect 429 169 489 177
rect 429 135 443 169
rect 477 135 489 169
rect 429 101 489 135
rect 429 67 443 101
rect 477 67 489 101
rect 429 47 489 67
<< pdiff >>
rect 109 776 169 791
rect 109 742 121 776
rect 155 742 169 776
rect 109 708 169 742
rect 109 674 121 708
rect 155 674 169 708
rect 109 640 169 674
rect 109 606 121 640
rect 155 606 169 640
rect 109 591 169 606
rect 199 782 259 791
rect 199 748 213 782
rect 247 748 259 782
rect 199 714 259 748
rect 199 680 213 714
rect 247 680 259 714
rect 199 646 259 680
rect 199 612 213 646
rect 247 612 259 646
rect 199 591 259 612
rect 339 656 399 675
rect 339 622 351 656
rect 385 622 399 656
rect 339 591 399 622
rect 429 650 491 675
rect 429 616 443 650
rect 477 616 491 650
rect 429 591 491 616
rect 521 656 581 675
rect 521 622 535 656
rect 569 622 581 656
rect 521 591 581 622
rect 63 472 123 497
rect 63 438 75 472
rect 109 438 123 472
rect 63 413 123 438
rect 153 466 213 497
rect 153 432 167 466
rect 201 432 213 466
rect 153 413 213 432
rect 293 466 353 497
rect 293 432 305 466
rect 339 432 353 466
rect 293 413 353 432
rect 383 466 445 497
rect 383 432 397 466
rect 431 432 445 466
rect 383 413 445 432
rect 475 472 537 497
rect 475 438 489 472
rect 523 438 537 472
rect 475 413 537 438
rect 567 466 627 497
rect 567 432 581 466
rect 615 432 627 466
rect 567 413 627 432
<< ndiffc >>
rect 213 976 247 1010
rect 443 993 477 1027
rect 443 925 477 959
rect 535 987 569 1021
rect 535 919 569 953
rect 75 135 109 169
rect 75 67 109 101
rect 167 129 201 163
rect 167 61 201 95
rect 443 135 477 169
rect 443 67 477 101
<< pdiffc >>
rect 121 742 155 776
rect 121 674 155 708
rect 121 606 155 640
rect 213 748 247 782
rect 213 680 247 714
rect 213 612 247 646
rect 351 622 385 656
rect 443 616 477 650
rect 535 622 569 656
rect 75 438 109 472
rect 167 432 201 466
rect 305 432 339 466
rect 397 432 431 466
rect 489 438 523 472
rect 581 432 615 466
<< poly >>
rect 261 1041 291 1067
rect 399 1041 429 1067
rect 491 1041 521 1067
rect 261 888 291 957
rect 617 1003 671 1019
rect 617 969 627 1003
rect 661 969 671 1003
rect 617 953 671 969
rect 157 872 211 888
rect 157 838 167 872
rect 201 838 211 872
rect 157 822 211 838
rect 261 872 349 888
rect 261 838 305 872
rect 339 838 349 872
rect 261 835 349 838
rect 295 822 349 835
rect 169 791 199 822
rect 399 775 429 911
rect 491 815 521 911
rect 335 765 429 775
rect 335 731 351 765
rect 385 731 429 765
rect 479 799 533 815
rect 479 765 489 799
rect 523 765 533 799
rect 629 797 659 953
rect 629 767 705 797
rect 479 749 533 765
rect 335 721 429 731
rect 353 699 429 721
rect 399 675 429 699
rect 491 675 521 749
rect 169 565 199 591
rect 399 565 429 591
rect 491 565 521 591
rect 123 497 153 523
rect 353 497 383 523
rect 445 497 475 523
rect 537 497 567 523
rect 123 271 153 413
rect 353 389 383 413
rect 215 359 383 389
rect 445 373 475 413
rect 537 389 567 413
rect 675 389 705 767
rect 215 305 245 359
rect 433 357 487 373
rect 537 359 705 389
rect 433 323 443 357
rect 477 323 487 357
rect 433 307 487 323
rect 571 357 625 359
rect 571 323 581 357
rect 615 323 625 357
rect 571 307 625 323
rect 65 255 153 271
rect 65 221 75 255
rect 109 221 153 255
rect 203 289 257 305
rect 203 255 213 289
rect 247 255 257 289
rect 203 253 257 255
rect 335 255 401 265
rect 203 239 291 253
rect 215 223 291 239
rect 65 205 153 221
rect 123 177 153 205
rect 261 131 291 223
rect 335 221 351 255
rect 385 253 401 255
rect 385 221 429 253
rect 335 211 429 221
rect 399 177 429 211
rect 123 21 153 47
rect 261 21 291 47
rect 399 21 429 47
<< polycont >>
rect 627 969 661 1003
rect 167 838 201 872
rect 305 838 339 872
rect 351 731 385 765
rect 489 765 523 799
rect 443 323 477 357
rect 581 323 615 357
rect 75 221 109 255
rect 213 255 247 289
rect 351 221 385 255
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 443 1027 477 1071
rect 213 1010 247 1026
rect 213 872 247 976
rect 351 872 385 969
rect 443 959 477 993
rect 443 909 477 925
rect 535 1021 569 1037
rect 535 953 569 987
rect 611 969 627 1003
rect 661 969 677 1003
rect 569 919 615 935
rect 535 901 615 919
rect 151 838 167 872
rect 201 867 247 872
rect 201 838 213 867
rect 151 833 213 838
rect 289 838 305 872
rect 339 838 385 872
rect 289 833 385 838
rect 581 867 673 901
rect 581 833 615 867
rect 121 776 155 792
rect 121 708 155 742
rect 121 640 155 674
rect 121 561 155 606
rect 213 782 247 798
rect 213 714 247 731
rect 351 765 397 799
rect 473 765 489 799
rect 523 765 539 799
rect 351 715 385 731
rect 213 646 247 680
rect 213 596 247 612
rect 351 663 385 672
rect 351 606 385 622
rect 443 650 477 666
rect 109 527 155 561
rect 443 561 477 616
rect 535 656 569 697
rect 569 622 615 629
rect 535 595 615 622
rect 477 527 523 561
rect 75 472 109 527
rect 75 422 109 438
rect 167 466 201 482
rect 167 416 201 425
rect 305 466 339 482
rect 305 357 339 432
rect 397 466 431 482
rect 397 416 431 425
rect 489 472 523 527
rect 489 422 523 438
rect 581 466 615 595
rect 581 416 615 425
rect 443 357 477 373
rect 305 323 385 357
rect 213 289 247 323
rect 247 255 293 289
rect 29 221 75 255
rect 109 221 125 255
rect 213 239 293 255
rect 259 221 293 239
rect 351 255 385 323
rect 75 169 109 185
rect 75 119 109 135
rect 75 51 109 67
rect 167 163 201 179
rect 167 95 201 129
rect 351 119 385 221
rect 443 169 477 323
rect 581 357 615 373
rect 581 255 615 323
rect 443 101 477 135
rect 167 17 201 61
rect 443 51 477 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 351 969 385 1003
rect 627 969 661 1003
rect 213 833 247 867
rect 673 867 707 901
rect 489 799 523 833
rect 213 748 247 765
rect 213 731 247 748
rect 397 765 431 799
rect 535 697 569 731
rect 351 656 385 663
rect 351 629 385 656
rect 75 527 109 561
rect 443 527 477 561
rect 167 432 201 459
rect 167 425 201 432
rect 397 432 431 459
rect 397 425 431 432
rect 581 432 615 459
rect 581 425 615 432
rect 259 187 293 221
rect 75 101 109 119
rect 75 85 109 101
rect 351 85 385 119
rect 443 323 477 357
rect 581 221 615 255
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 1105 736 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 0 1040 736 1071
rect 339 1003 397 1009
rect 615 1003 673 1009
rect 339 969 351 1003
rect 385 969 627 1003
rect 661 969 673 1003
rect 121 935 293 969
rect 339 963 397 969
rect 615 963 673 969
rect 121 765 155 935
rect 259 901 615 935
rect 667 901 713 913
rect 201 867 259 873
rect 581 867 673 901
rect 707 867 713 901
rect 201 833 213 867
rect 247 845 523 867
rect 667 855 713 867
rect 247 833 529 845
rect 201 827 259 833
rect 207 765 253 777
rect 121 731 213 765
rect 247 731 253 765
rect 207 719 253 731
rect 305 669 339 833
rect 385 799 443 805
rect 385 765 397 799
rect 431 765 443 799
rect 483 799 489 833
rect 523 799 529 833
rect 483 787 529 799
rect 385 759 443 765
rect 397 731 443 759
rect 529 731 575 743
rect 397 697 535 731
rect 569 697 575 731
rect 529 685 575 697
rect 305 663 397 669
rect 305 629 351 663
rect 385 629 397 663
rect 339 623 397 629
rect 0 561 736 592
rect 0 527 75 561
rect 109 527 443 561
rect 477 527 736 561
rect 0 496 736 527
rect 155 459 213 465
rect 385 459 443 465
rect 155 425 167 459
rect 201 425 397 459
rect 431 425 443 459
rect 155 419 213 425
rect 385 419 443 425
rect 569 459 627 465
rect 569 425 581 459
rect 615 425 627 459
rect 569 419 627 425
rect 437 357 483 369
rect 581 357 615 419
rect 437 323 443 357
rect 477 323 615 357
rect 437 311 483 323
rect 575 255 621 267
rect 247 221 305 227
rect 443 221 581 255
rect 615 221 621 255
rect 247 187 259 221
rect 293 187 477 221
rect 575 209 621 221
rect 247 181 305 187
rect 63 119 121 125
rect 339 119 397 125
rect 63 85 75 119
rect 109 85 351 119
rect 385 85 397 119
rect 63 79 121 85
rect 339 79 397 85
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel locali s 213 289 247 323 0 FreeSans 272 0 0 0 CLK
port 1 nsew clock input
flabel locali s 29 221 63 255 0 FreeSans 272 0 0 0 D
port 2 nsew signal input
flabel locali s 581 833 615 867 0 FreeSans 272 0 0 0 Q
port 7 nsew signal output
flabel metal1 s 0 -48 736 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 496 736 592 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel metal1 s 0 1040 736 1136 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 736 261 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 0 827 736 1088 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 1088
string LEFclass CORE
string LEFsite anshift_dh
string LEFsymmetry X Y
<< end >>
