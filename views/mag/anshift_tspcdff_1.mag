magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2402 1852
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 0 0 1104 261
<< scnmos >>
rect 215 47 245 177
rect 353 47 383 131
rect 491 47 521 177
rect 721 47 751 131
rect 859 47 889 177
rect 951 47 981 177
<< scpmoshvt >>
rect 215 297 245 497
rect 353 413 383 497
rect 445 413 475 497
rect 537 413 567 497
rect 767 413 797 497
rect 859 413 889 497
rect 951 413 981 497
<< ndiff >>
rect 155 169 215 177
rect 155 135 167 169
rect 201 135 215 169
rect 155 101 215 135
rect 155 67 167 101
rect 201 67 215 101
rect 155 47 215 67
rect 245 163 305 177
rect 245 129 259 163
rect 293 131 305 163
rect 431 131 491 177
rect 293 129 353 131
rect 245 95 353 129
rect 245 61 259 95
rect 293 61 353 95
rect 245 47 353 61
rect 383 47 491 131
rect 521 169 581 177
rect 521 135 535 169
rect 569 135 581 169
rect 521 101 581 135
rect 799 131 859 177
rect 521 67 535 101
rect 569 67 581 101
rect 521 47 581 67
rect 661 112 721 131
rect 661 78 673 112
rect 707 78 721 112
rect 661 47 721 78
rect 751 47 859 131
rect 889 163 951 177
rect 889 129 903 163
rect 937 129 951 163
rect 889 95 951 129
rect 889 61 903 95
rect 937 61 951 95
rect 889 47 951 61
rect 981 169 1041 177
rect 981 135 995 169
rect 1029 135 1041 169
rect 981 101 1041 135
rect 981 67 995 101
rect 1029 67 1041 101
rect 981 47 1041 67
<< pdiff >>
rect 155 476 215 497
rect 155 442 167 476
rect 201 442 215 476
rect 155 408 215 442
rect 155 374 167 408
rect 201 374 215 408
rect 155 340 215 374
rect 155 306 167 340
rect 201 306 215 340
rect 155 297 215 306
rect 245 482 353 497
rect 245 448 259 482
rect 293 448 353 482
rect 245 414 353 448
rect 245 380 259 414
rect 293 413 353 414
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
rect 707 466 767 497
rect 707 432 719 466
rect 753 432 767 466
rect 707 413 767 432
rect 797 466 859 497
rect 797 432 811 466
rect 845 432 859 466
rect 797 413 859 432
rect 889 472 951 497
rect 889 438 903 472
rect 937 438 951 472
rect 889 413 951 438
rect 981 466 1041 497
rect 981 432 995 466
rect 1029 432 1041 466
rect 981 413 1041 432
rect 293 380 305 413
rect 245 346 305 380
rect 245 312 259 346
rect 293 312 305 346
rect 245 297 305 312
<< ndiffc >>
rect 167 135 201 169
rect 167 67 201 101
rect 259 129 293 163
rect 259 61 293 95
rect 535 135 569 169
rect 535 67 569 101
rect 673 78 707 112
rect 903 129 937 163
rect 903 61 937 95
rect 995 135 1029 169
rect 995 67 1029 101
<< pdiffc >>
rect 167 442 201 476
rect 167 374 201 408
rect 167 306 201 340
rect 259 448 293 482
rect 259 380 293 414
rect 397 432 431 466
rect 489 438 523 472
rect 581 432 615 466
rect 719 432 753 466
rect 811 432 845 466
rect 903 438 937 472
rect 995 432 1029 466
rect 259 312 293 346
<< poly >>
rect 215 497 245 523
rect 353 497 383 523
rect 445 497 475 523
rect 537 497 567 523
rect 767 497 797 523
rect 859 497 889 523
rect 951 497 981 523
rect 65 253 119 266
rect 215 253 245 297
rect 353 266 383 413
rect 445 367 475 413
rect 537 389 567 413
rect 427 357 493 367
rect 537 359 659 389
rect 427 323 443 357
rect 477 323 493 357
rect 427 313 493 323
rect 629 271 659 359
rect 767 271 797 413
rect 859 367 889 413
rect 841 357 907 367
rect 841 323 857 357
rect 891 323 907 357
rect 841 313 907 323
rect 65 250 245 253
rect 65 216 75 250
rect 109 223 245 250
rect 109 216 119 223
rect 65 200 119 216
rect 215 177 245 223
rect 295 250 383 266
rect 295 216 305 250
rect 339 216 383 250
rect 295 200 383 216
rect 433 255 487 271
rect 433 221 443 255
rect 477 253 487 255
rect 571 255 659 271
rect 477 221 521 253
rect 433 205 521 221
rect 571 221 581 255
rect 615 223 659 255
rect 755 255 809 271
rect 755 253 765 255
rect 615 221 625 223
rect 571 205 625 221
rect 721 221 765 253
rect 799 221 809 255
rect 721 205 809 221
rect 353 131 383 200
rect 491 177 521 205
rect 721 131 751 205
rect 859 177 889 313
rect 951 271 981 413
rect 939 255 993 271
rect 939 221 949 255
rect 983 221 993 255
rect 939 205 993 221
rect 951 177 981 205
rect 215 21 245 47
rect 353 21 383 47
rect 491 21 521 47
rect 721 21 751 47
rect 859 21 889 47
rect 951 21 981 47
<< polycont >>
rect 443 323 477 357
rect 857 323 891 357
rect 75 216 109 250
rect 305 216 339 250
rect 443 221 477 255
rect 581 221 615 255
rect 765 221 799 255
rect 949 221 983 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1104 561
rect 167 476 201 492
rect 167 408 201 442
rect 167 340 201 374
rect 75 250 109 289
rect 75 200 109 216
rect 167 169 201 306
rect 259 482 293 527
rect 259 414 293 448
rect 397 466 431 482
rect 397 416 431 425
rect 489 472 523 527
rect 489 422 523 438
rect 581 466 615 482
rect 259 346 293 380
rect 443 357 477 373
rect 581 357 615 432
rect 673 466 753 493
rect 673 432 719 466
rect 673 425 753 432
rect 707 416 753 425
rect 811 466 845 482
rect 811 416 845 425
rect 903 472 937 527
rect 903 422 937 438
rect 995 466 1029 482
rect 995 416 1029 425
rect 857 357 891 373
rect 431 323 443 357
rect 477 323 661 357
rect 259 296 293 312
rect 443 307 477 323
rect 627 289 707 323
rect 289 250 385 255
rect 289 216 305 250
rect 339 216 385 250
rect 427 221 443 255
rect 477 221 493 255
rect 535 221 581 255
rect 615 221 631 255
rect 29 119 63 151
rect 167 119 201 135
rect 167 51 201 67
rect 259 163 293 179
rect 259 95 293 129
rect 351 153 385 216
rect 443 119 477 221
rect 535 187 615 221
rect 535 169 569 187
rect 535 101 569 135
rect 259 17 293 61
rect 535 51 569 67
rect 673 112 707 289
rect 765 255 799 271
rect 799 221 845 255
rect 933 221 949 255
rect 983 221 999 255
rect 765 205 845 221
rect 811 187 845 205
rect 1041 187 1075 323
rect 903 163 937 179
rect 673 62 707 78
rect 903 95 937 129
rect 903 17 937 61
rect 995 169 1075 187
rect 1029 153 1075 169
rect 995 119 1029 135
rect 995 51 1029 67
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
rect 983 -17 1041 17
rect 1075 -17 1104 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 75 289 109 323
rect 397 432 431 459
rect 397 425 431 432
rect 673 391 707 425
rect 811 432 845 459
rect 811 425 845 432
rect 995 432 1029 459
rect 995 425 1029 432
rect 397 323 431 357
rect 857 289 891 323
rect 1041 323 1075 357
rect 535 255 569 289
rect 29 85 63 119
rect 167 101 201 119
rect 167 85 201 101
rect 351 119 385 153
rect 443 85 477 119
rect 811 153 845 187
rect 995 101 1029 119
rect 995 85 1029 101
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
rect 1041 -17 1075 17
<< metal1 >>
rect 0 561 1104 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1104 561
rect 0 496 1104 527
rect 385 459 443 465
rect 799 459 857 465
rect 983 459 1041 465
rect 385 425 397 459
rect 431 425 569 459
rect 385 419 443 425
rect 391 357 437 369
rect 69 323 115 335
rect 391 323 397 357
rect 431 323 437 357
rect 69 289 75 323
rect 109 311 437 323
rect 109 289 431 311
rect 535 301 569 425
rect 667 425 713 437
rect 799 425 811 459
rect 845 425 995 459
rect 1029 425 1041 459
rect 667 391 673 425
rect 707 391 753 425
rect 799 419 857 425
rect 983 419 1041 425
rect 667 379 983 391
rect 719 357 983 379
rect 1035 357 1081 369
rect 845 323 903 329
rect 949 323 1041 357
rect 1075 323 1081 357
rect 529 289 575 301
rect 845 289 857 323
rect 891 289 903 323
rect 1035 311 1081 323
rect 69 277 115 289
rect 529 255 535 289
rect 569 283 903 289
rect 569 255 891 283
rect 529 243 575 255
rect 799 187 857 193
rect 351 165 811 187
rect 345 153 811 165
rect 845 153 857 187
rect 17 119 75 125
rect 155 119 213 125
rect 17 85 29 119
rect 63 85 167 119
rect 201 85 213 119
rect 345 119 351 153
rect 385 119 391 153
rect 799 147 857 153
rect 345 107 391 119
rect 431 119 489 125
rect 983 119 1041 125
rect 17 79 75 85
rect 155 79 213 85
rect 431 85 443 119
rect 477 85 995 119
rect 1029 85 1041 119
rect 431 79 489 85
rect 983 79 1041 85
rect 0 17 1104 48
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
rect 983 -17 1041 17
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel locali s 305 221 339 255 0 FreeSans 272 0 0 0 CLK
port 1 nsew clock input
flabel locali s 949 221 983 255 0 FreeSans 272 0 0 0 D
port 2 nsew signal input
flabel locali s 29 85 63 119 0 FreeSans 272 0 0 0 Q
port 7 nsew signal output
flabel metal1 s 0 -48 1104 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 496 1104 592 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 1104 261 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
