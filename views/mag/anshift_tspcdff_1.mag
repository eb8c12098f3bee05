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
rect 123 47 153 177
rect 215 47 245 177
rect 353 47 383 131
rect 583 47 613 177
rect 721 47 751 131
rect 859 47 889 177
rect 951 47 981 177
<< scpmoshvt >>
rect 123 297 153 497
rect 261 413 291 497
rect 353 413 383 497
rect 445 413 475 497
rect 675 413 705 497
rect 767 413 797 497
rect 859 413 889 497
<< ndiff >>
rect 63 119 123 177
rect 63 85 75 119
rect 109 85 123 119
rect 63 47 123 85
rect 153 89 215 177
rect 153 55 167 89
rect 201 55 215 89
rect 153 47 215 55
rect 245 131 305 177
rect 245 47 353 131
rect 383 119 443 131
rect 383 85 397 119
rect 431 85 443 119
rect 383 47 443 85
rect 523 89 583 177
rect 523 55 535 89
rect 569 55 583 89
rect 523 47 583 55
rect 613 131 673 177
rect 799 131 859 177
rect 613 47 721 131
rect 751 89 859 131
rect 751 55 811 89
rect 845 55 859 89
rect 751 47 859 55
rect 889 47 951 177
rect 981 153 1041 177
rect 981 119 995 153
rect 1029 119 1041 153
rect 981 47 1041 119
<< pdiff >>
rect 63 425 123 497
rect 63 391 75 425
rect 109 391 123 425
rect 63 357 123 391
rect 63 323 75 357
rect 109 323 123 357
rect 63 297 123 323
rect 153 489 261 497
rect 153 455 167 489
rect 201 455 261 489
rect 153 413 261 455
rect 291 489 353 497
rect 291 455 305 489
rect 339 455 353 489
rect 291 413 353 455
rect 383 489 445 497
rect 383 455 397 489
rect 431 455 445 489
rect 383 413 445 455
rect 475 459 535 497
rect 475 425 489 459
rect 523 425 535 459
rect 475 413 535 425
rect 615 459 675 497
rect 615 425 627 459
rect 661 425 675 459
rect 615 413 675 425
rect 705 459 767 497
rect 705 425 719 459
rect 753 425 767 459
rect 705 413 767 425
rect 797 489 859 497
rect 797 455 811 489
rect 845 455 859 489
rect 797 413 859 455
rect 889 459 949 497
rect 889 425 903 459
rect 937 425 949 459
rect 889 413 949 425
rect 153 297 213 413
<< ndiffc >>
rect 75 85 109 119
rect 167 55 201 89
rect 397 85 431 119
rect 535 55 569 89
rect 811 55 845 89
rect 995 119 1029 153
<< pdiffc >>
rect 75 391 109 425
rect 75 323 109 357
rect 167 455 201 489
rect 305 455 339 489
rect 397 455 431 489
rect 489 425 523 459
rect 627 425 661 459
rect 719 425 753 459
rect 811 455 845 489
rect 903 425 937 459
<< poly >>
rect 123 497 153 523
rect 261 497 291 523
rect 353 497 383 523
rect 445 497 475 523
rect 675 497 705 523
rect 767 497 797 523
rect 859 497 889 523
rect 123 266 153 297
rect 111 250 165 266
rect 261 265 291 413
rect 353 373 383 413
rect 445 389 475 413
rect 675 389 705 413
rect 341 357 395 373
rect 341 323 351 357
rect 385 323 395 357
rect 341 307 395 323
rect 445 359 705 389
rect 767 373 797 413
rect 244 255 310 265
rect 244 253 260 255
rect 111 216 121 250
rect 155 216 165 250
rect 111 200 165 216
rect 215 221 260 253
rect 294 221 310 255
rect 445 237 475 359
rect 215 211 310 221
rect 387 221 475 237
rect 123 177 153 200
rect 215 177 245 211
rect 387 187 397 221
rect 431 189 475 221
rect 571 255 625 271
rect 571 221 581 255
rect 615 221 625 255
rect 675 253 705 359
rect 755 357 809 373
rect 755 323 765 357
rect 799 323 809 357
rect 755 307 809 323
rect 859 265 889 413
rect 841 255 907 265
rect 675 223 751 253
rect 571 205 625 221
rect 431 187 441 189
rect 387 185 441 187
rect 353 171 441 185
rect 583 177 613 205
rect 353 155 429 171
rect 353 131 383 155
rect 721 131 751 223
rect 841 221 857 255
rect 891 221 907 255
rect 985 255 1039 271
rect 985 253 995 255
rect 841 211 907 221
rect 951 221 995 253
rect 1029 221 1039 255
rect 859 177 889 211
rect 951 205 1039 221
rect 951 177 981 205
rect 123 21 153 47
rect 215 21 245 47
rect 353 21 383 47
rect 583 21 613 47
rect 721 21 751 47
rect 859 21 889 47
rect 951 21 981 47
<< polycont >>
rect 351 323 385 357
rect 121 216 155 250
rect 260 221 294 255
rect 397 187 431 221
rect 581 221 615 255
rect 765 323 799 357
rect 857 221 891 255
rect 995 221 1029 255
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
rect 167 489 201 527
rect 75 425 109 441
rect 167 439 201 455
rect 259 489 355 493
rect 259 455 305 489
rect 339 455 355 489
rect 397 489 431 527
rect 811 489 845 527
rect 259 391 293 455
rect 397 439 431 455
rect 489 459 523 475
rect 75 357 109 391
rect 29 323 75 357
rect 29 307 109 323
rect 167 357 293 391
rect 29 135 63 307
rect 167 266 201 357
rect 489 357 523 425
rect 627 459 661 475
rect 351 307 385 323
rect 627 271 661 425
rect 719 459 753 475
rect 811 439 845 455
rect 903 459 937 475
rect 719 409 753 425
rect 903 409 937 425
rect 765 357 799 373
rect 765 307 799 323
rect 121 250 201 266
rect 581 255 661 271
rect 155 216 201 250
rect 244 221 259 255
rect 294 221 310 255
rect 397 221 431 255
rect 121 200 201 216
rect 167 187 201 200
rect 615 221 661 255
rect 857 255 891 271
rect 581 205 615 221
rect 857 205 891 221
rect 995 255 1029 357
rect 995 205 1029 221
rect 167 153 293 187
rect 397 171 431 187
rect 29 119 109 135
rect 29 85 75 119
rect 259 119 293 153
rect 995 153 1029 169
rect 397 119 431 135
rect 75 69 109 85
rect 167 89 201 105
rect 259 85 397 119
rect 397 69 431 85
rect 811 89 845 105
rect 995 103 1029 119
rect 523 85 535 89
rect 167 17 201 55
rect 489 55 535 85
rect 569 55 585 89
rect 489 51 585 55
rect 811 17 845 55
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
rect 75 391 109 425
rect 351 357 385 391
rect 489 323 523 357
rect 719 425 753 459
rect 903 425 937 459
rect 765 323 799 357
rect 995 357 1029 391
rect 259 221 260 255
rect 260 221 293 255
rect 581 221 615 255
rect 995 119 1029 153
rect 489 85 523 119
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
rect 707 459 765 465
rect 891 459 949 465
rect 69 425 115 437
rect 707 425 719 459
rect 753 425 903 459
rect 937 425 949 459
rect 69 391 75 425
rect 109 403 385 425
rect 707 419 765 425
rect 891 419 949 425
rect 109 391 391 403
rect 989 391 1035 403
rect 69 379 115 391
rect 345 357 351 391
rect 385 357 391 391
rect 765 369 995 391
rect 345 345 391 357
rect 483 357 529 369
rect 759 357 995 369
rect 1029 357 1035 391
rect 483 323 489 357
rect 523 323 765 357
rect 799 323 805 357
rect 989 345 1035 357
rect 483 311 529 323
rect 759 311 805 323
rect 253 255 299 267
rect 253 221 259 255
rect 293 221 299 255
rect 253 209 299 221
rect 259 187 299 209
rect 259 153 339 187
rect 489 153 523 311
rect 575 255 621 267
rect 575 221 581 255
rect 615 221 621 255
rect 575 209 621 221
rect 305 125 523 153
rect 581 153 615 209
rect 989 153 1035 165
rect 305 119 535 125
rect 581 119 995 153
rect 1029 119 1035 153
rect 477 85 489 119
rect 523 85 535 119
rect 989 107 1035 119
rect 477 79 535 85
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
flabel locali s 397 221 431 255 0 FreeSans 272 0 0 0 CLK
port 1 nsew clock input
flabel locali s 857 221 891 255 0 FreeSans 272 0 0 0 D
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
