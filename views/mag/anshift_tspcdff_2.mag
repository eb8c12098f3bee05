magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2494 1852
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 0 0 1196 261
<< scnmos >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 445 47 475 131
rect 675 47 705 177
rect 813 47 843 131
rect 951 47 981 177
rect 1043 47 1073 177
<< scpmoshvt >>
rect 123 297 153 497
rect 215 297 245 497
rect 353 369 383 497
rect 491 413 521 497
rect 583 413 613 497
rect 813 413 843 497
rect 905 413 935 497
rect 997 413 1027 497
<< ndiff >>
rect 63 89 123 177
rect 63 55 75 89
rect 109 55 123 89
rect 63 47 123 55
rect 153 119 215 177
rect 153 85 167 119
rect 201 85 215 119
rect 153 47 215 85
rect 245 89 307 177
rect 245 55 259 89
rect 293 55 307 89
rect 245 47 307 55
rect 337 131 397 177
rect 615 153 675 177
rect 337 47 445 131
rect 475 119 535 131
rect 475 85 489 119
rect 523 85 535 119
rect 475 47 535 85
rect 615 119 627 153
rect 661 119 675 153
rect 615 47 675 119
rect 705 131 765 177
rect 891 131 951 177
rect 705 47 813 131
rect 843 89 951 131
rect 843 55 903 89
rect 937 55 951 89
rect 843 47 951 55
rect 981 47 1043 177
rect 1073 119 1133 177
rect 1073 85 1087 119
rect 1121 85 1133 119
rect 1073 47 1133 85
<< pdiff >>
rect 63 489 123 497
rect 63 455 75 489
rect 109 455 123 489
rect 63 297 123 455
rect 153 459 215 497
rect 153 425 167 459
rect 201 425 215 459
rect 153 391 215 425
rect 153 357 167 391
rect 201 357 215 391
rect 153 297 215 357
rect 245 489 353 497
rect 245 455 259 489
rect 293 455 353 489
rect 245 369 353 455
rect 383 459 491 497
rect 383 425 397 459
rect 431 425 491 459
rect 383 413 491 425
rect 521 489 583 497
rect 521 455 535 489
rect 569 455 583 489
rect 521 413 583 455
rect 613 459 673 497
rect 613 425 627 459
rect 661 425 673 459
rect 613 413 673 425
rect 753 459 813 497
rect 753 425 765 459
rect 799 425 813 459
rect 753 413 813 425
rect 843 459 905 497
rect 843 425 857 459
rect 891 425 905 459
rect 843 413 905 425
rect 935 489 997 497
rect 935 455 949 489
rect 983 455 997 489
rect 935 413 997 455
rect 1027 459 1087 497
rect 1027 425 1041 459
rect 1075 425 1087 459
rect 1027 413 1087 425
rect 383 369 443 413
rect 245 297 305 369
<< ndiffc >>
rect 75 55 109 89
rect 167 85 201 119
rect 259 55 293 89
rect 489 85 523 119
rect 627 119 661 153
rect 903 55 937 89
rect 1087 85 1121 119
<< pdiffc >>
rect 75 455 109 489
rect 167 425 201 459
rect 167 357 201 391
rect 259 455 293 489
rect 397 425 431 459
rect 535 455 569 489
rect 627 425 661 459
rect 765 425 799 459
rect 857 425 891 459
rect 949 455 983 489
rect 1041 425 1075 459
<< poly >>
rect 123 497 153 523
rect 215 497 245 523
rect 353 497 383 523
rect 491 497 521 523
rect 583 497 613 523
rect 813 497 843 523
rect 905 497 935 523
rect 997 497 1027 523
rect 491 373 521 413
rect 353 305 383 369
rect 480 357 534 373
rect 480 323 490 357
rect 524 323 534 357
rect 480 307 534 323
rect 583 355 613 413
rect 813 355 843 413
rect 583 325 843 355
rect 905 339 935 413
rect 997 373 1027 413
rect 997 357 1085 373
rect 123 253 153 297
rect 215 266 245 297
rect 342 289 396 305
rect 203 253 257 266
rect 342 255 352 289
rect 386 255 396 289
rect 342 253 396 255
rect 583 253 613 325
rect 709 255 763 271
rect 709 253 719 255
rect 123 250 257 253
rect 123 223 213 250
rect 123 177 153 223
rect 203 216 213 223
rect 247 216 257 250
rect 203 200 257 216
rect 307 239 396 253
rect 307 223 383 239
rect 537 237 613 253
rect 479 223 613 237
rect 215 177 245 200
rect 307 177 337 223
rect 479 221 567 223
rect 479 187 489 221
rect 523 189 567 221
rect 675 221 719 253
rect 753 221 763 255
rect 675 205 763 221
rect 523 187 533 189
rect 479 185 533 187
rect 445 171 533 185
rect 675 177 705 205
rect 445 155 521 171
rect 445 131 475 155
rect 813 131 843 325
rect 893 323 947 339
rect 997 325 1041 357
rect 893 289 903 323
rect 937 289 947 323
rect 893 255 947 289
rect 893 221 903 255
rect 937 253 947 255
rect 1031 323 1041 325
rect 1075 323 1085 357
rect 1031 255 1085 323
rect 937 221 981 253
rect 893 205 981 221
rect 1031 221 1041 255
rect 1075 221 1085 255
rect 1031 205 1085 221
rect 951 177 981 205
rect 1043 177 1073 205
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 445 21 475 47
rect 675 21 705 47
rect 813 21 843 47
rect 951 21 981 47
rect 1043 21 1073 47
<< polycont >>
rect 490 323 524 357
rect 352 255 386 289
rect 213 216 247 250
rect 489 187 523 221
rect 719 221 753 255
rect 903 289 937 323
rect 903 221 937 255
rect 1041 323 1075 357
rect 1041 221 1075 255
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
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 75 489 109 527
rect 259 489 293 527
rect 75 439 109 455
rect 167 459 201 475
rect 535 489 569 527
rect 397 459 431 475
rect 259 439 293 455
rect 167 391 201 425
rect 351 425 397 459
rect 949 489 983 527
rect 535 439 569 455
rect 627 459 661 475
rect 765 459 799 475
rect 351 409 431 425
rect 351 391 385 409
rect 29 187 63 357
rect 167 341 201 357
rect 259 357 385 391
rect 523 357 524 373
rect 259 266 293 357
rect 489 323 490 357
rect 489 307 524 323
rect 213 250 293 266
rect 247 216 293 250
rect 351 289 386 305
rect 351 239 386 255
rect 213 200 293 216
rect 259 187 293 200
rect 489 221 523 255
rect 259 153 385 187
rect 489 171 523 187
rect 167 119 201 135
rect 75 89 109 105
rect 351 119 385 153
rect 627 153 661 425
rect 489 119 523 135
rect 167 69 201 85
rect 259 89 293 105
rect 75 17 109 55
rect 351 85 489 119
rect 627 103 661 119
rect 719 425 765 459
rect 719 409 799 425
rect 857 459 891 475
rect 949 439 983 455
rect 1041 459 1075 475
rect 719 255 753 409
rect 1041 409 1075 425
rect 1041 357 1075 373
rect 903 323 937 339
rect 857 289 903 323
rect 719 119 753 221
rect 903 255 937 289
rect 903 205 937 221
rect 1041 255 1075 323
rect 1087 119 1121 135
rect 903 89 937 105
rect 489 69 523 85
rect 259 17 293 55
rect 1087 69 1121 85
rect 903 17 937 55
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
rect 1075 -17 1133 17
rect 1167 -17 1196 17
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
rect 1133 527 1167 561
rect 29 357 63 391
rect 167 357 201 391
rect 489 357 523 391
rect 351 255 352 289
rect 352 255 385 289
rect 29 153 63 187
rect 167 85 201 119
rect 627 119 661 153
rect 857 391 891 425
rect 1041 425 1075 459
rect 1041 187 1075 221
rect 719 85 753 119
rect 1087 85 1121 119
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
rect 1133 -17 1167 17
<< metal1 >>
rect 0 561 1196 592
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
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 0 496 1196 527
rect 1029 459 1087 465
rect 851 425 897 437
rect 1029 425 1041 459
rect 1075 425 1087 459
rect 23 391 69 403
rect 161 391 207 403
rect 477 391 535 397
rect 23 357 29 391
rect 63 357 167 391
rect 201 357 489 391
rect 523 357 535 391
rect 851 391 857 425
rect 891 419 1087 425
rect 891 391 1075 419
rect 851 379 897 391
rect 23 345 69 357
rect 161 345 207 357
rect 477 351 535 357
rect 345 289 391 301
rect 345 255 351 289
rect 385 255 431 289
rect 345 243 431 255
rect 23 187 69 199
rect 23 153 29 187
rect 63 153 69 187
rect 23 141 69 153
rect 29 119 69 141
rect 397 153 431 243
rect 1035 221 1081 233
rect 995 187 1041 221
rect 1075 187 1081 221
rect 627 175 1081 187
rect 627 165 1029 175
rect 621 153 1029 165
rect 155 119 213 125
rect 397 119 627 153
rect 661 119 667 153
rect 29 85 167 119
rect 201 85 213 119
rect 621 107 667 119
rect 707 119 765 125
rect 1075 119 1133 125
rect 155 79 213 85
rect 707 85 719 119
rect 753 85 1087 119
rect 1121 85 1133 119
rect 707 79 765 85
rect 1075 79 1133 85
rect 0 17 1196 48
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
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
flabel locali s 489 221 523 255 0 FreeSans 272 0 0 0 CLK
port 1 nsew clock input
flabel locali s 857 289 891 323 0 FreeSans 272 0 0 0 D
port 2 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 272 0 0 0 Q
port 7 nsew signal output
flabel metal1 s 0 -48 1196 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 496 1196 592 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 1196 261 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
