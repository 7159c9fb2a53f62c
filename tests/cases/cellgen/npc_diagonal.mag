magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 -17 1380 203
<< ndiff >>
rect 67 47 120 177
rect 156 47 243 177
rect 156 47 258 131
rect 294 47 350 131
rect 386 47 439 131
rect 527 47 580 131
rect 616 47 672 131
rect 708 47 761 131
rect 849 47 902 131
rect 938 47 994 131
rect 1030 47 1086 131
rect 1122 47 1178 131
rect 1214 47 1267 131
<< pdiff >>
rect 67 329 120 497
rect 156 329 258 497
rect 171 297 258 497
rect 294 297 350 497
rect 386 297 439 497
rect 527 413 580 497
rect 616 413 672 497
rect 708 413 902 497
rect 938 413 994 497
rect 1030 413 1086 497
rect 1122 413 1178 497
rect 1214 413 1267 497
<< nmos >>
rect 120 47 156 177
rect 258 47 294 131
rect 350 47 386 131
rect 580 47 616 131
rect 672 47 708 131
rect 902 47 938 131
rect 994 47 1030 131
rect 1086 47 1122 131
rect 1178 47 1214 131
<< pmoshvt >>
rect 120 329 156 497
rect 258 297 294 497
rect 350 297 386 497
rect 580 413 616 497
rect 672 413 708 497
rect 902 413 938 497
rect 994 413 1030 497
rect 1086 413 1122 497
rect 1178 413 1214 497
<< poly >>
rect 120 21 156 47
rect 120 177 156 329
rect 120 199 203 265
rect 120 497 156 523
rect 253 199 307 265
rect 258 21 294 47
rect 258 131 294 297
rect 258 497 294 523
rect 350 21 386 47
rect 350 131 386 297
rect 350 171 441 237
rect 350 497 386 523
rect 571 232 625 298
rect 580 21 616 47
rect 580 131 616 413
rect 580 497 616 523
rect 667 199 721 265
rect 672 21 708 47
rect 672 131 708 413
rect 672 497 708 523
rect 847 307 938 373
rect 902 21 938 47
rect 902 131 938 413
rect 902 497 938 523
rect 981 205 1035 271
rect 994 21 1030 47
rect 994 131 1030 413
rect 994 497 1030 523
rect 1077 307 1131 373
rect 1086 21 1122 47
rect 1086 131 1122 413
rect 1086 497 1122 523
rect 1171 171 1225 237
rect 1178 21 1214 47
rect 1178 131 1214 413
rect 1178 497 1214 523
<< locali >>
rect 0 -17 1380 17
rect 0 527 1380 561
rect 29 119 63 153
rect 29 119 63 187
rect 29 119 109 153
rect 29 153 63 187
rect 29 153 63 221
rect 29 187 63 221
rect 29 187 63 255
rect 29 221 63 255
rect 29 221 63 289
rect 29 255 63 289
rect 29 255 63 323
rect 29 289 63 323
rect 29 289 63 357
rect 29 323 63 357
rect 29 323 109 357
rect 75 83 109 149
rect 75 119 109 153
rect 75 323 109 357
rect 75 342 109 476
rect 75 357 109 391
rect 85 357 119 459
rect 143 215 209 249
rect 167 0 201 179
rect 167 221 201 255
rect 213 296 247 544
rect 247 215 313 249
rect 259 85 293 119
rect 259 85 339 119
rect 259 221 293 255
rect 305 60 339 126
rect 305 85 339 119
rect 351 357 385 391
rect 351 357 431 391
rect 397 0 431 122
rect 397 171 431 237
rect 397 221 431 255
rect 397 326 431 460
rect 397 357 431 391
rect 489 119 523 153
rect 489 119 523 187
rect 489 119 569 153
rect 489 153 523 187
rect 489 153 523 221
rect 489 187 523 221
rect 489 187 523 255
rect 489 221 523 255
rect 489 221 523 289
rect 489 255 523 289
rect 489 255 523 323
rect 489 289 523 323
rect 489 289 523 357
rect 489 323 523 357
rect 489 323 523 391
rect 489 357 523 391
rect 489 357 523 425
rect 489 391 523 425
rect 489 391 569 425
rect 535 60 569 126
rect 535 119 569 153
rect 535 391 569 425
rect 535 418 569 484
rect 535 425 569 459
rect 581 232 615 298
rect 581 289 615 323
rect 627 0 661 122
rect 627 422 661 544
rect 673 221 707 255
rect 673 221 707 323
rect 677 199 711 265
rect 719 60 753 126
rect 719 119 753 153
rect 719 119 799 153
rect 719 357 753 391
rect 719 357 753 425
rect 719 357 799 391
rect 719 391 753 425
rect 719 391 753 459
rect 719 425 753 459
rect 765 119 799 153
rect 765 119 799 187
rect 765 153 799 187
rect 765 153 799 221
rect 765 187 799 221
rect 765 187 799 255
rect 765 221 799 255
rect 765 221 845 255
rect 765 357 799 391
rect 765 357 845 391
rect 811 221 845 255
rect 811 221 891 255
rect 811 323 845 357
rect 811 323 845 391
rect 811 357 845 391
rect 811 425 845 459
rect 811 425 845 493
rect 811 459 845 493
rect 811 459 891 493
rect 841 323 907 357
rect 857 60 891 126
rect 857 85 891 119
rect 857 85 937 119
rect 857 221 891 255
rect 857 221 937 255
rect 857 459 891 493
rect 857 459 937 493
rect 903 85 937 119
rect 903 85 983 119
rect 903 221 937 255
rect 903 221 983 255
rect 903 459 937 493
rect 903 459 983 493
rect 949 85 983 119
rect 949 221 983 255
rect 949 289 983 323
rect 949 289 983 357
rect 949 323 983 357
rect 949 323 983 391
rect 949 357 983 391
rect 949 357 983 425
rect 949 391 983 425
rect 949 418 983 484
rect 949 459 983 493
rect 975 221 1041 255
rect 1041 0 1075 122
rect 1041 323 1075 357
rect 1041 323 1075 391
rect 1041 357 1075 391
rect 1041 357 1075 459
rect 1071 323 1137 357
rect 1087 187 1121 221
rect 1087 187 1121 255
rect 1087 187 1167 221
rect 1087 221 1121 255
rect 1133 85 1167 119
rect 1133 85 1213 119
rect 1133 187 1167 221
rect 1133 422 1167 544
rect 1165 187 1231 221
rect 1179 85 1213 119
rect 1179 85 1259 119
rect 1179 255 1213 289
rect 1179 255 1213 323
rect 1179 255 1259 289
rect 1179 289 1213 323
rect 1225 60 1259 126
rect 1225 85 1259 119
rect 1225 85 1305 119
rect 1225 255 1259 289
rect 1225 255 1305 289
rect 1225 391 1259 425
rect 1225 391 1305 425
rect 1225 418 1259 484
rect 1259 119 1271 126
rect 1271 85 1305 119
rect 1271 85 1305 153
rect 1271 119 1305 153
rect 1271 119 1305 187
rect 1271 153 1305 187
rect 1271 153 1305 221
rect 1271 187 1305 221
rect 1271 187 1305 255
rect 1271 221 1305 255
rect 1271 221 1305 289
rect 1271 255 1305 289
rect 1271 357 1305 391
rect 1271 357 1305 425
rect 1271 391 1305 425
<< metal1 >>
rect 0 -48 1380 48
rect 0 496 1380 592
rect 155 215 213 261
rect 170 88 198 116
rect 170 88 198 150
rect 170 88 244 116
rect 170 122 198 150
rect 170 122 198 184
rect 170 156 198 184
rect 170 156 198 218
rect 170 190 198 218
rect 170 190 198 252
rect 170 224 198 252
rect 170 224 198 286
rect 170 258 198 286
rect 170 258 198 320
rect 170 292 198 320
rect 170 292 244 320
rect 216 88 244 116
rect 216 88 290 116
rect 216 292 244 320
rect 216 292 290 320
rect 247 79 305 125
rect 247 215 305 261
rect 262 88 290 116
rect 262 156 290 184
rect 262 156 290 218
rect 262 156 336 184
rect 262 190 290 218
rect 262 190 290 252
rect 262 224 290 252
rect 262 292 290 320
rect 262 292 336 320
rect 308 156 336 184
rect 308 156 382 184
rect 308 292 336 320
rect 308 292 382 320
rect 339 351 397 397
rect 354 156 382 184
rect 354 156 428 184
rect 354 292 382 320
rect 354 292 382 354
rect 354 326 382 354
rect 354 326 382 388
rect 354 360 382 388
rect 385 215 443 261
rect 400 156 428 184
rect 400 156 474 184
rect 400 224 428 252
rect 400 224 474 252
rect 446 156 474 184
rect 446 156 520 184
rect 446 224 474 252
rect 446 224 520 252
rect 492 156 520 184
rect 492 156 566 184
rect 492 224 520 252
rect 492 224 566 252
rect 523 419 581 465
rect 538 156 566 184
rect 538 156 612 184
rect 538 224 566 252
rect 538 224 612 252
rect 538 428 566 456
rect 538 428 612 456
rect 569 283 627 329
rect 584 156 612 184
rect 584 156 658 184
rect 584 224 612 252
rect 584 224 658 252
rect 584 292 612 320
rect 584 292 612 354
rect 584 326 612 354
rect 584 326 612 388
rect 584 360 612 388
rect 584 360 658 388
rect 584 428 612 456
rect 584 428 658 456
rect 630 156 658 184
rect 630 156 704 184
rect 630 224 658 252
rect 630 224 704 252
rect 630 360 658 388
rect 630 360 704 388
rect 630 428 658 456
rect 630 428 704 456
rect 661 215 719 261
rect 676 88 704 116
rect 676 88 704 150
rect 676 88 750 116
rect 676 122 704 150
rect 676 122 704 184
rect 676 156 704 184
rect 676 224 704 252
rect 676 224 750 252
rect 676 360 704 388
rect 676 360 750 388
rect 676 428 704 456
rect 676 428 750 456
rect 707 419 765 465
rect 722 88 750 116
rect 722 88 796 116
rect 722 224 750 252
rect 722 224 796 252
rect 722 360 750 388
rect 722 360 796 388
rect 722 428 750 456
rect 753 147 811 193
rect 768 88 796 116
rect 768 88 842 116
rect 768 156 796 184
rect 768 156 842 184
rect 768 224 796 252
rect 768 224 842 252
rect 768 360 796 388
rect 768 360 842 388
rect 799 419 857 465
rect 814 88 842 116
rect 814 88 888 116
rect 814 156 842 184
rect 814 156 888 184
rect 814 224 842 252
rect 814 224 888 252
rect 814 360 842 388
rect 814 360 842 422
rect 814 394 842 422
rect 814 394 842 456
rect 814 428 842 456
rect 845 79 903 125
rect 860 88 888 116
rect 860 156 888 184
rect 860 156 934 184
rect 860 224 888 252
rect 860 224 934 252
rect 906 156 934 184
rect 906 156 980 184
rect 906 224 934 252
rect 906 224 980 252
rect 937 79 995 125
rect 937 283 995 329
rect 952 88 980 116
rect 952 88 1026 116
rect 952 156 980 184
rect 952 156 1026 184
rect 952 224 980 252
rect 952 224 1026 252
rect 952 292 980 320
rect 952 292 1026 320
rect 998 88 1026 116
rect 998 88 1072 116
rect 998 156 1026 184
rect 998 156 1072 184
rect 998 224 1026 252
rect 998 224 1072 252
rect 998 292 1026 320
rect 998 292 1072 320
rect 1044 88 1072 116
rect 1044 88 1118 116
rect 1044 156 1072 184
rect 1044 156 1118 184
rect 1044 224 1072 252
rect 1044 224 1118 252
rect 1044 292 1072 320
rect 1044 292 1118 320
rect 1075 215 1133 261
rect 1090 88 1118 116
rect 1090 88 1164 116
rect 1090 156 1118 184
rect 1090 156 1164 184
rect 1090 224 1118 252
rect 1090 292 1118 320
rect 1090 292 1164 320
rect 1121 79 1179 125
rect 1136 88 1164 116
rect 1136 156 1164 184
rect 1136 156 1210 184
rect 1136 292 1164 320
rect 1136 292 1210 320
rect 1167 283 1225 329
rect 1182 156 1210 184
rect 1182 156 1256 184
rect 1182 292 1210 320
rect 1228 156 1256 184
rect 1228 156 1256 218
rect 1228 190 1256 218
rect 1228 190 1256 252
rect 1228 224 1256 252
rect 1228 224 1302 252
rect 1259 351 1317 397
rect 1274 224 1302 252
rect 1274 224 1302 286
rect 1274 258 1302 286
rect 1274 258 1302 320
rect 1274 292 1302 320
rect 1274 292 1302 354
rect 1274 326 1302 354
rect 1274 326 1302 388
rect 1274 360 1302 388
<< ndiffc >>
rect 75 99 109 133
rect 167 61 201 95
rect 167 129 201 163
rect 305 76 339 110
rect 397 72 431 106
rect 535 76 569 110
rect 627 72 661 106
rect 719 76 753 110
rect 857 76 891 110
rect 1041 72 1075 106
rect 1225 76 1259 110
<< pdiffc >>
rect 75 358 109 392
rect 75 426 109 460
rect 213 312 247 346
rect 213 380 247 414
rect 213 448 247 482
rect 397 342 431 376
rect 397 410 431 444
rect 535 434 569 468
rect 627 438 661 472
rect 949 434 983 468
rect 1133 438 1167 472
rect 1225 434 1259 468
<< polycont >>
rect 159 215 193 249
rect 263 215 297 249
rect 397 187 431 221
rect 581 248 615 282
rect 677 215 711 249
rect 857 323 891 357
rect 991 221 1025 255
rect 1087 323 1121 357
rect 1181 187 1215 221
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 167 221 201 255
rect 213 -17 247 17
rect 213 527 247 561
rect 259 85 293 119
rect 259 221 293 255
rect 305 -17 339 17
rect 305 527 339 561
rect 351 357 385 391
rect 397 -17 431 17
rect 397 221 431 255
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 535 425 569 459
rect 581 -17 615 17
rect 581 289 615 323
rect 581 527 615 561
rect 673 -17 707 17
rect 673 221 707 255
rect 673 527 707 561
rect 719 425 753 459
rect 765 -17 799 17
rect 765 153 799 187
rect 765 527 799 561
rect 811 425 845 459
rect 857 -17 891 17
rect 857 85 891 119
rect 857 527 891 561
rect 949 -17 983 17
rect 949 85 983 119
rect 949 289 983 323
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1087 221 1121 255
rect 1133 -17 1167 17
rect 1133 85 1167 119
rect 1133 527 1167 561
rect 1179 289 1213 323
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1271 357 1305 391
rect 1317 -17 1351 17
rect 1317 527 1351 561
<< labels >>
flabel locali s 673 221 707 323 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 1041 357 1075 459 0 FreeSans 200 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali s 85 357 119 459 0 FreeSans 200 0 0 0 GCLK
port 7 nsew signal output
<< properties >>
string GENERATOR cellgen
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 271 1380 582
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
