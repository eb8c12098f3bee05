magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 1942 2396
<< nwell >>
rect -38 261 682 827
<< pwell >>
rect 0 827 644 1088
rect 0 0 644 261
<< scnmos >>
rect 169 911 199 1041
rect 261 911 291 1041
rect 399 957 429 1041
rect 123 47 153 177
rect 215 47 245 177
rect 353 47 383 131
rect 491 47 521 177
<< scpmoshvt >>
rect 123 591 153 791
rect 261 591 291 675
rect 353 591 383 675
rect 445 591 475 675
rect 123 413 153 497
rect 215 413 245 497
rect 307 413 337 497
<< ndiff >>
rect 109 1003 169 1041
rect 109 969 121 1003
rect 155 969 169 1003
rect 109 911 169 969
rect 199 1033 261 1041
rect 199 999 213 1033
rect 247 999 261 1033
rect 199 911 261 999
rect 291 957 399 1041
rect 429 1003 489 1041
rect 429 969 443 1003
rect 477 969 489 1003
rect 429 957 489 969
rect 291 911 351 957
rect 63 89 123 177
rect 63 55 75 89
rect 109 55 123 89
rect 63 47 123 55
rect 153 47 215 177
rect 245 157 305 177
rect 245 123 259 157
rect 293 131 305 157
rect 431 131 491 177
rect 293 123 353 131
rect 245 89 353 123
rect 245 55 259 89
rect 293 55 353 89
rect 245 47 353 55
rect 383 47 491 131
rect 521 119 581 177
rect 521 85 535 119
rect 569 85 581 119
rect 521 47 581 85
<< pdiff >>
rect 63 765 123 791
rect 63 731 75 765
rect 109 731 123 765
rect 63 697 123 731
rect 63 663 75 697
rect 109 663 123 697
rect 63 591 123 663
rect 153 769 213 791
rect 153 735 167 769
rect 201 735 213 769
rect 153 701 213 735
rect 153 667 167 701
rect 201 675 213 701
rect 201 667 261 675
rect 153 633 261 667
rect 153 599 167 633
rect 201 599 261 633
rect 153 591 261 599
rect 291 633 353 675
rect 291 599 305 633
rect 339 599 353 633
rect 291 591 353 599
rect 383 633 445 675
rect 383 599 397 633
rect 431 599 445 633
rect 383 591 445 599
rect 475 633 535 675
rect 475 599 489 633
rect 523 599 535 633
rect 475 591 535 599
rect 63 459 123 497
rect 63 425 75 459
rect 109 425 123 459
rect 63 413 123 425
rect 153 489 215 497
rect 153 455 167 489
rect 201 455 215 489
rect 153 413 215 455
rect 245 459 307 497
rect 245 425 259 459
rect 293 425 307 459
rect 245 413 307 425
rect 337 459 397 497
rect 337 425 351 459
rect 385 425 397 459
rect 337 413 397 425
<< ndiffc >>
rect 121 969 155 1003
rect 213 999 247 1033
rect 443 969 477 1003
rect 75 55 109 89
rect 259 123 293 157
rect 259 55 293 89
rect 535 85 569 119
<< pdiffc >>
rect 75 731 109 765
rect 75 663 109 697
rect 167 735 201 769
rect 167 667 201 701
rect 167 599 201 633
rect 305 599 339 633
rect 397 599 431 633
rect 489 599 523 633
rect 75 425 109 459
rect 167 455 201 489
rect 259 425 293 459
rect 351 425 385 459
<< poly >>
rect 169 1041 199 1067
rect 261 1041 291 1067
rect 399 1041 429 1067
rect 169 888 199 911
rect 111 872 199 888
rect 261 882 291 911
rect 399 899 429 957
rect 111 838 121 872
rect 155 838 199 872
rect 111 835 199 838
rect 243 872 309 882
rect 243 838 259 872
rect 293 838 309 872
rect 399 869 475 899
rect 111 822 165 835
rect 243 828 309 838
rect 123 791 153 822
rect 261 675 291 828
rect 341 765 395 781
rect 341 731 351 765
rect 385 731 395 765
rect 341 715 395 731
rect 445 729 475 869
rect 353 675 383 715
rect 445 699 613 729
rect 445 675 475 699
rect 123 565 153 591
rect 261 565 291 591
rect 353 565 383 591
rect 445 559 475 591
rect 583 559 613 699
rect 445 529 613 559
rect 123 497 153 523
rect 215 497 245 523
rect 307 497 337 523
rect 123 271 153 413
rect 215 339 245 413
rect 307 389 337 413
rect 445 389 475 529
rect 307 359 475 389
rect 203 323 257 339
rect 203 289 213 323
rect 247 289 257 323
rect 203 273 257 289
rect 341 323 395 359
rect 341 289 351 323
rect 385 289 395 323
rect 65 255 153 271
rect 65 221 75 255
rect 109 221 153 255
rect 65 205 153 221
rect 123 177 153 205
rect 215 177 245 273
rect 341 221 395 289
rect 479 289 533 305
rect 479 255 489 289
rect 523 255 533 289
rect 479 239 533 255
rect 341 187 351 221
rect 385 187 395 221
rect 341 171 395 187
rect 491 177 521 239
rect 353 131 383 171
rect 123 21 153 47
rect 215 21 245 47
rect 353 21 383 47
rect 491 21 521 47
<< polycont >>
rect 121 838 155 872
rect 259 838 293 872
rect 351 731 385 765
rect 213 289 247 323
rect 351 289 385 323
rect 75 221 109 255
rect 489 255 523 289
rect 351 187 385 221
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 644 1105
rect 213 1033 247 1071
rect 121 1003 155 1019
rect 443 1003 477 1019
rect 213 983 247 999
rect 29 935 155 969
rect 29 781 63 935
rect 121 822 155 838
rect 259 872 293 888
rect 259 833 293 838
rect 29 765 109 781
rect 29 731 75 765
rect 75 697 109 731
rect 75 647 109 663
rect 167 769 201 785
rect 167 701 201 735
rect 351 765 385 969
rect 443 901 477 969
rect 167 633 201 667
rect 167 561 201 599
rect 351 715 385 731
rect 259 649 293 697
rect 535 649 569 765
rect 259 633 339 649
rect 259 599 305 633
rect 259 595 339 599
rect 305 583 339 595
rect 397 633 431 649
rect 397 561 431 599
rect 489 633 569 649
rect 523 599 569 633
rect 489 583 569 599
rect 167 489 201 527
rect 75 459 109 475
rect 535 493 569 583
rect 167 439 201 455
rect 259 459 293 475
rect 75 409 109 425
rect 259 409 293 425
rect 351 459 385 475
rect 535 459 615 493
rect 213 323 247 339
rect 351 323 385 339
rect 305 289 351 323
rect 213 273 247 289
rect 75 255 109 271
rect 351 221 385 289
rect 489 289 523 305
rect 489 239 523 255
rect 167 119 201 187
rect 121 89 201 119
rect 59 55 75 89
rect 109 85 201 89
rect 259 157 293 173
rect 351 171 385 187
rect 581 153 615 459
rect 259 89 293 123
rect 109 55 155 85
rect 59 51 155 55
rect 535 119 615 153
rect 535 69 569 85
rect 259 17 293 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 121 969 155 1003
rect 351 969 385 1003
rect 121 872 155 901
rect 121 867 155 872
rect 259 799 293 833
rect 443 867 477 901
rect 259 697 293 731
rect 535 765 569 799
rect 167 527 201 561
rect 397 527 431 561
rect 75 425 109 459
rect 259 425 293 459
rect 351 391 385 425
rect 489 255 523 289
rect 75 187 109 221
rect 167 187 201 221
rect 535 85 569 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 1105 644 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 644 1105
rect 0 1040 644 1071
rect 109 1003 167 1009
rect 339 1003 397 1009
rect 109 969 121 1003
rect 155 969 351 1003
rect 385 969 397 1003
rect 109 963 167 969
rect 339 963 397 969
rect 115 901 161 913
rect 437 901 483 913
rect 115 867 121 901
rect 155 867 443 901
rect 477 867 483 901
rect 115 855 201 867
rect 437 855 483 867
rect 167 731 201 855
rect 247 833 305 839
rect 247 799 259 833
rect 293 799 385 833
rect 529 799 575 811
rect 247 793 305 799
rect 351 765 535 799
rect 569 765 575 799
rect 529 753 575 765
rect 253 731 299 743
rect 167 697 259 731
rect 293 697 299 731
rect 253 685 299 697
rect 0 561 644 592
rect 0 527 167 561
rect 201 527 397 561
rect 431 527 644 561
rect 0 496 644 527
rect 63 459 121 465
rect 247 459 305 465
rect 63 425 75 459
rect 109 425 259 459
rect 293 425 305 459
rect 63 419 121 425
rect 247 419 305 425
rect 345 425 391 437
rect 345 391 351 425
rect 385 391 431 425
rect 345 379 431 391
rect 397 289 431 379
rect 483 289 529 301
rect 397 255 489 289
rect 523 255 529 289
rect 443 243 529 255
rect 69 221 115 233
rect 69 187 75 221
rect 109 187 115 221
rect 69 175 115 187
rect 161 221 207 233
rect 443 221 477 243
rect 161 187 167 221
rect 201 187 477 221
rect 161 175 207 187
rect 75 119 109 175
rect 523 119 581 125
rect 75 85 535 119
rect 569 85 581 119
rect 523 79 581 85
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel locali s 305 289 339 323 0 FreeSans 272 0 0 0 CLK
port 1 nsew clock input
flabel locali s 213 289 247 323 0 FreeSans 272 0 0 0 D
port 2 nsew signal input
flabel locali s 121 969 155 1003 0 FreeSans 272 0 0 0 Q
port 7 nsew signal output
flabel metal1 s 0 -48 644 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 496 644 592 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel metal1 s 0 1040 644 1136 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 644 261 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 0 827 644 1088 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 1088
string LEFclass CORE
string LEFsite anshift_dh
string LEFsymmetry X Y
<< end >>
