* gt_pfdcp pump gain bench
* Written by tools/pfdcp_gain_deck.py; edit that script, not this file.
vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
vcals cals 0 0
vrst rst_s 0 pwl(0 {vdd} 81.45n {vdd} 81.53n 0
+ 109.45n 0 109.53n {vdd} 113.45n {vdd} 113.53n 0
+ 137.45n 0 137.53n {vdd} 141.45n {vdd} 141.53n 0
+ 165.45n 0 165.53n {vdd} 169.45n {vdd} 169.53n 0
+ 193.45n 0 193.53n {vdd} 197.45n {vdd} 197.53n 0
+ 221.45n 0 221.53n {vdd} 225.45n {vdd} 225.53n 0
+ 249.45n 0 249.53n {vdd} 253.45n {vdd} 253.53n 0
+ 277.45n 0 277.53n {vdd} 281.45n {vdd} 281.53n 0
+ 317.45n 0 317.53n {vdd} 321.45n {vdd} 321.53n 0
+ 357.45n 0 357.53n {vdd} 361.45n {vdd} 361.53n 0
+ 397.45n 0 397.53n {vdd} 401.45n {vdd} 401.53n 0
+ 437.45n 0 437.53n {vdd} 441.45n {vdd} 441.53n 0
+ 477.45n 0 477.53n {vdd} 481.45n {vdd} 481.53n 0
+ 517.45n 0 517.53n {vdd} 521.45n {vdd} 521.53n 0
+ 557.45n 0 557.53n {vdd} 561.45n {vdd} 561.53n 0
+ 597.45n 0 597.53n {vdd} 601.45n {vdd} 601.53n 0
+ 637.45n 0 637.53n {vdd} 641.45n {vdd} 641.53n 0
+ 677.45n 0 677.53n {vdd} 681.45n {vdd} 681.53n 0
+ 717.45n 0 717.53n {vdd} 721.45n {vdd} 721.53n 0)
rrst rst_s intrst 200

* bias on its own supply, IB_DL into the delay line's diode
xbias vddb 0 pd ibdl ibcp ibota gt_bias
xdio ibdl ibdl 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
xcdio ibdl 0 cap_cmim w=8u l=8u m=1
xw_ibdl ibdl 0 cparasitic c=6f
xw_ibcp ibcp 0 cparasitic c=6f
xw_ibota ibota 0 cparasitic c=6f

* A7 every 4 ns; B7 stepped by s = t(B7) - t(A7) for one cycle at a time
va a_s 0 pulse(0 {vdd} 1n 80p 80p 2.92n 4n)
vb b_s 0 pwl(0 0
+ 1.00n 0 1.08n {vdd} 4.00n {vdd} 4.08n 0
+ 5.00n 0 5.08n {vdd} 8.00n {vdd} 8.08n 0
+ 9.00n 0 9.08n {vdd} 12.00n {vdd} 12.08n 0
+ 13.00n 0 13.08n {vdd} 16.00n {vdd} 16.08n 0
+ 17.00n 0 17.08n {vdd} 20.00n {vdd} 20.08n 0
+ 21.00n 0 21.08n {vdd} 24.00n {vdd} 24.08n 0
+ 25.00n 0 25.08n {vdd} 28.00n {vdd} 28.08n 0
+ 29.00n 0 29.08n {vdd} 32.00n {vdd} 32.08n 0
+ 33.00n 0 33.08n {vdd} 36.00n {vdd} 36.08n 0
+ 37.00n 0 37.08n {vdd} 40.00n {vdd} 40.08n 0
+ 41.00n 0 41.08n {vdd} 44.00n {vdd} 44.08n 0
+ 45.00n 0 45.08n {vdd} 48.00n {vdd} 48.08n 0
+ 49.00n 0 49.08n {vdd} 52.00n {vdd} 52.08n 0
+ 53.00n 0 53.08n {vdd} 56.00n {vdd} 56.08n 0
+ 57.00n 0 57.08n {vdd} 60.00n {vdd} 60.08n 0
+ 61.00n 0 61.08n {vdd} 64.00n {vdd} 64.08n 0
+ 65.00n 0 65.08n {vdd} 68.00n {vdd} 68.08n 0
+ 69.00n 0 69.08n {vdd} 72.00n {vdd} 72.08n 0
+ 73.00n 0 73.08n {vdd} 76.00n {vdd} 76.08n 0
+ 77.00n 0 77.08n {vdd} 80.00n {vdd} 80.08n 0
+ 81.00n 0 81.08n {vdd} 84.00n {vdd} 84.08n 0
+ 85.00n 0 85.08n {vdd} 88.00n {vdd} 88.08n 0
+ 89.00n 0 89.08n {vdd} 92.00n {vdd} 92.08n 0
+ 93.00n 0 93.08n {vdd} 96.00n {vdd} 96.08n 0
+ 97.00n 0 97.08n {vdd} 100.00n {vdd} 100.08n 0
+ 101.00n 0 101.08n {vdd} 104.00n {vdd} 104.08n 0
+ 105.00n 0 105.08n {vdd} 108.00n {vdd} 108.08n 0
+ 109.00n 0 109.08n {vdd} 112.00n {vdd} 112.08n 0
+ 113.00n 0 113.08n {vdd} 116.00n {vdd} 116.08n 0
+ 117.00n 0 117.08n {vdd} 120.00n {vdd} 120.08n 0
+ 121.03n 0 121.11n {vdd} 124.03n {vdd} 124.11n 0
+ 125.00n 0 125.08n {vdd} 128.00n {vdd} 128.08n 0
+ 129.00n 0 129.08n {vdd} 132.00n {vdd} 132.08n 0
+ 133.00n 0 133.08n {vdd} 136.00n {vdd} 136.08n 0
+ 137.00n 0 137.08n {vdd} 140.00n {vdd} 140.08n 0
+ 141.00n 0 141.08n {vdd} 144.00n {vdd} 144.08n 0
+ 145.00n 0 145.08n {vdd} 148.00n {vdd} 148.08n 0
+ 148.97n 0 149.05n {vdd} 151.97n {vdd} 152.05n 0
+ 153.00n 0 153.08n {vdd} 156.00n {vdd} 156.08n 0
+ 157.00n 0 157.08n {vdd} 160.00n {vdd} 160.08n 0
+ 161.00n 0 161.08n {vdd} 164.00n {vdd} 164.08n 0
+ 165.00n 0 165.08n {vdd} 168.00n {vdd} 168.08n 0
+ 169.00n 0 169.08n {vdd} 172.00n {vdd} 172.08n 0
+ 173.00n 0 173.08n {vdd} 176.00n {vdd} 176.08n 0
+ 177.06n 0 177.14n {vdd} 180.06n {vdd} 180.14n 0
+ 181.00n 0 181.08n {vdd} 184.00n {vdd} 184.08n 0
+ 185.00n 0 185.08n {vdd} 188.00n {vdd} 188.08n 0
+ 189.00n 0 189.08n {vdd} 192.00n {vdd} 192.08n 0
+ 193.00n 0 193.08n {vdd} 196.00n {vdd} 196.08n 0
+ 197.00n 0 197.08n {vdd} 200.00n {vdd} 200.08n 0
+ 201.00n 0 201.08n {vdd} 204.00n {vdd} 204.08n 0
+ 204.94n 0 205.02n {vdd} 207.94n {vdd} 208.02n 0
+ 209.00n 0 209.08n {vdd} 212.00n {vdd} 212.08n 0
+ 213.00n 0 213.08n {vdd} 216.00n {vdd} 216.08n 0
+ 217.00n 0 217.08n {vdd} 220.00n {vdd} 220.08n 0
+ 221.00n 0 221.08n {vdd} 224.00n {vdd} 224.08n 0
+ 225.00n 0 225.08n {vdd} 228.00n {vdd} 228.08n 0
+ 229.00n 0 229.08n {vdd} 232.00n {vdd} 232.08n 0
+ 233.09n 0 233.17n {vdd} 236.09n {vdd} 236.17n 0
+ 237.00n 0 237.08n {vdd} 240.00n {vdd} 240.08n 0
+ 241.00n 0 241.08n {vdd} 244.00n {vdd} 244.08n 0
+ 245.00n 0 245.08n {vdd} 248.00n {vdd} 248.08n 0
+ 249.00n 0 249.08n {vdd} 252.00n {vdd} 252.08n 0
+ 253.00n 0 253.08n {vdd} 256.00n {vdd} 256.08n 0
+ 257.00n 0 257.08n {vdd} 260.00n {vdd} 260.08n 0
+ 260.91n 0 260.99n {vdd} 263.91n {vdd} 263.99n 0
+ 265.00n 0 265.08n {vdd} 268.00n {vdd} 268.08n 0
+ 269.00n 0 269.08n {vdd} 272.00n {vdd} 272.08n 0
+ 273.00n 0 273.08n {vdd} 276.00n {vdd} 276.08n 0
+ 277.00n 0 277.08n {vdd} 280.00n {vdd} 280.08n 0
+ 281.00n 0 281.08n {vdd} 284.00n {vdd} 284.08n 0
+ 285.00n 0 285.08n {vdd} 288.00n {vdd} 288.08n 0
+ 289.20n 0 289.28n {vdd} 292.20n {vdd} 292.28n 0
+ 293.20n 0 293.28n {vdd} 296.20n {vdd} 296.28n 0
+ 297.00n 0 297.08n {vdd} 300.00n {vdd} 300.08n 0
+ 301.03n 0 301.11n {vdd} 304.03n {vdd} 304.11n 0
+ 305.00n 0 305.08n {vdd} 308.00n {vdd} 308.08n 0
+ 309.00n 0 309.08n {vdd} 312.00n {vdd} 312.08n 0
+ 313.00n 0 313.08n {vdd} 316.00n {vdd} 316.08n 0
+ 317.00n 0 317.08n {vdd} 320.00n {vdd} 320.08n 0
+ 321.00n 0 321.08n {vdd} 324.00n {vdd} 324.08n 0
+ 325.00n 0 325.08n {vdd} 328.00n {vdd} 328.08n 0
+ 329.20n 0 329.28n {vdd} 332.20n {vdd} 332.28n 0
+ 333.20n 0 333.28n {vdd} 336.20n {vdd} 336.28n 0
+ 337.00n 0 337.08n {vdd} 340.00n {vdd} 340.08n 0
+ 340.97n 0 341.05n {vdd} 343.97n {vdd} 344.05n 0
+ 345.00n 0 345.08n {vdd} 348.00n {vdd} 348.08n 0
+ 349.00n 0 349.08n {vdd} 352.00n {vdd} 352.08n 0
+ 353.00n 0 353.08n {vdd} 356.00n {vdd} 356.08n 0
+ 357.00n 0 357.08n {vdd} 360.00n {vdd} 360.08n 0
+ 361.00n 0 361.08n {vdd} 364.00n {vdd} 364.08n 0
+ 365.00n 0 365.08n {vdd} 368.00n {vdd} 368.08n 0
+ 369.20n 0 369.28n {vdd} 372.20n {vdd} 372.28n 0
+ 373.20n 0 373.28n {vdd} 376.20n {vdd} 376.28n 0
+ 377.00n 0 377.08n {vdd} 380.00n {vdd} 380.08n 0
+ 381.06n 0 381.14n {vdd} 384.06n {vdd} 384.14n 0
+ 385.00n 0 385.08n {vdd} 388.00n {vdd} 388.08n 0
+ 389.00n 0 389.08n {vdd} 392.00n {vdd} 392.08n 0
+ 393.00n 0 393.08n {vdd} 396.00n {vdd} 396.08n 0
+ 397.00n 0 397.08n {vdd} 400.00n {vdd} 400.08n 0
+ 401.00n 0 401.08n {vdd} 404.00n {vdd} 404.08n 0
+ 405.00n 0 405.08n {vdd} 408.00n {vdd} 408.08n 0
+ 409.20n 0 409.28n {vdd} 412.20n {vdd} 412.28n 0
+ 413.20n 0 413.28n {vdd} 416.20n {vdd} 416.28n 0
+ 417.00n 0 417.08n {vdd} 420.00n {vdd} 420.08n 0
+ 420.94n 0 421.02n {vdd} 423.94n {vdd} 424.02n 0
+ 425.00n 0 425.08n {vdd} 428.00n {vdd} 428.08n 0
+ 429.00n 0 429.08n {vdd} 432.00n {vdd} 432.08n 0
+ 433.00n 0 433.08n {vdd} 436.00n {vdd} 436.08n 0
+ 437.00n 0 437.08n {vdd} 440.00n {vdd} 440.08n 0
+ 441.00n 0 441.08n {vdd} 444.00n {vdd} 444.08n 0
+ 445.00n 0 445.08n {vdd} 448.00n {vdd} 448.08n 0
+ 449.20n 0 449.28n {vdd} 452.20n {vdd} 452.28n 0
+ 453.20n 0 453.28n {vdd} 456.20n {vdd} 456.28n 0
+ 457.00n 0 457.08n {vdd} 460.00n {vdd} 460.08n 0
+ 461.09n 0 461.17n {vdd} 464.09n {vdd} 464.17n 0
+ 465.00n 0 465.08n {vdd} 468.00n {vdd} 468.08n 0
+ 469.00n 0 469.08n {vdd} 472.00n {vdd} 472.08n 0
+ 473.00n 0 473.08n {vdd} 476.00n {vdd} 476.08n 0
+ 477.00n 0 477.08n {vdd} 480.00n {vdd} 480.08n 0
+ 481.00n 0 481.08n {vdd} 484.00n {vdd} 484.08n 0
+ 485.00n 0 485.08n {vdd} 488.00n {vdd} 488.08n 0
+ 489.20n 0 489.28n {vdd} 492.20n {vdd} 492.28n 0
+ 493.20n 0 493.28n {vdd} 496.20n {vdd} 496.28n 0
+ 497.00n 0 497.08n {vdd} 500.00n {vdd} 500.08n 0
+ 500.91n 0 500.99n {vdd} 503.91n {vdd} 503.99n 0
+ 505.00n 0 505.08n {vdd} 508.00n {vdd} 508.08n 0
+ 509.00n 0 509.08n {vdd} 512.00n {vdd} 512.08n 0
+ 513.00n 0 513.08n {vdd} 516.00n {vdd} 516.08n 0
+ 517.00n 0 517.08n {vdd} 520.00n {vdd} 520.08n 0
+ 521.00n 0 521.08n {vdd} 524.00n {vdd} 524.08n 0
+ 525.00n 0 525.08n {vdd} 528.00n {vdd} 528.08n 0
+ 528.80n 0 528.88n {vdd} 531.80n {vdd} 531.88n 0
+ 532.80n 0 532.88n {vdd} 535.80n {vdd} 535.88n 0
+ 537.00n 0 537.08n {vdd} 540.00n {vdd} 540.08n 0
+ 541.03n 0 541.11n {vdd} 544.03n {vdd} 544.11n 0
+ 545.00n 0 545.08n {vdd} 548.00n {vdd} 548.08n 0
+ 549.00n 0 549.08n {vdd} 552.00n {vdd} 552.08n 0
+ 553.00n 0 553.08n {vdd} 556.00n {vdd} 556.08n 0
+ 557.00n 0 557.08n {vdd} 560.00n {vdd} 560.08n 0
+ 561.00n 0 561.08n {vdd} 564.00n {vdd} 564.08n 0
+ 565.00n 0 565.08n {vdd} 568.00n {vdd} 568.08n 0
+ 568.80n 0 568.88n {vdd} 571.80n {vdd} 571.88n 0
+ 572.80n 0 572.88n {vdd} 575.80n {vdd} 575.88n 0
+ 577.00n 0 577.08n {vdd} 580.00n {vdd} 580.08n 0
+ 580.97n 0 581.05n {vdd} 583.97n {vdd} 584.05n 0
+ 585.00n 0 585.08n {vdd} 588.00n {vdd} 588.08n 0
+ 589.00n 0 589.08n {vdd} 592.00n {vdd} 592.08n 0
+ 593.00n 0 593.08n {vdd} 596.00n {vdd} 596.08n 0
+ 597.00n 0 597.08n {vdd} 600.00n {vdd} 600.08n 0
+ 601.00n 0 601.08n {vdd} 604.00n {vdd} 604.08n 0
+ 605.00n 0 605.08n {vdd} 608.00n {vdd} 608.08n 0
+ 608.80n 0 608.88n {vdd} 611.80n {vdd} 611.88n 0
+ 612.80n 0 612.88n {vdd} 615.80n {vdd} 615.88n 0
+ 617.00n 0 617.08n {vdd} 620.00n {vdd} 620.08n 0
+ 621.06n 0 621.14n {vdd} 624.06n {vdd} 624.14n 0
+ 625.00n 0 625.08n {vdd} 628.00n {vdd} 628.08n 0
+ 629.00n 0 629.08n {vdd} 632.00n {vdd} 632.08n 0
+ 633.00n 0 633.08n {vdd} 636.00n {vdd} 636.08n 0
+ 637.00n 0 637.08n {vdd} 640.00n {vdd} 640.08n 0
+ 641.00n 0 641.08n {vdd} 644.00n {vdd} 644.08n 0
+ 645.00n 0 645.08n {vdd} 648.00n {vdd} 648.08n 0
+ 648.80n 0 648.88n {vdd} 651.80n {vdd} 651.88n 0
+ 652.80n 0 652.88n {vdd} 655.80n {vdd} 655.88n 0
+ 657.00n 0 657.08n {vdd} 660.00n {vdd} 660.08n 0
+ 660.94n 0 661.02n {vdd} 663.94n {vdd} 664.02n 0
+ 665.00n 0 665.08n {vdd} 668.00n {vdd} 668.08n 0
+ 669.00n 0 669.08n {vdd} 672.00n {vdd} 672.08n 0
+ 673.00n 0 673.08n {vdd} 676.00n {vdd} 676.08n 0
+ 677.00n 0 677.08n {vdd} 680.00n {vdd} 680.08n 0
+ 681.00n 0 681.08n {vdd} 684.00n {vdd} 684.08n 0
+ 685.00n 0 685.08n {vdd} 688.00n {vdd} 688.08n 0
+ 688.80n 0 688.88n {vdd} 691.80n {vdd} 691.88n 0
+ 692.80n 0 692.88n {vdd} 695.80n {vdd} 695.88n 0
+ 697.00n 0 697.08n {vdd} 700.00n {vdd} 700.08n 0
+ 701.09n 0 701.17n {vdd} 704.09n {vdd} 704.17n 0
+ 705.00n 0 705.08n {vdd} 708.00n {vdd} 708.08n 0
+ 709.00n 0 709.08n {vdd} 712.00n {vdd} 712.08n 0
+ 713.00n 0 713.08n {vdd} 716.00n {vdd} 716.08n 0
+ 717.00n 0 717.08n {vdd} 720.00n {vdd} 720.08n 0
+ 721.00n 0 721.08n {vdd} 724.00n {vdd} 724.08n 0
+ 725.00n 0 725.08n {vdd} 728.00n {vdd} 728.08n 0
+ 728.80n 0 728.88n {vdd} 731.80n {vdd} 731.88n 0
+ 732.80n 0 732.88n {vdd} 735.80n {vdd} 735.88n 0
+ 737.00n 0 737.08n {vdd} 740.00n {vdd} 740.08n 0
+ 740.91n 0 740.99n {vdd} 743.91n {vdd} 743.99n 0
+ 745.00n 0 745.08n {vdd} 748.00n {vdd} 748.08n 0
+ 749.00n 0 749.08n {vdd} 752.00n {vdd} 752.08n 0
+ 753.00n 0 753.08n {vdd} 756.00n {vdd} 756.08n 0)
ra a_s a7 200
rb b_s b7 200
xw_a7 a7 0 cparasitic c=8f
xw_b7 b7 0 cparasitic c=8f

* level of each cycle for the fit: 0 unused (reset, settle, walk), 1 mid, 2 high, 3 low
vtag tag 0 pwl(0 0
+ 120.50n 0 120.51n 1
+ 136.50n 1 136.51n 0
+ 148.50n 0 148.51n 1
+ 164.50n 1 164.51n 0
+ 176.50n 0 176.51n 1
+ 192.50n 1 192.51n 0
+ 204.50n 0 204.51n 1
+ 220.50n 1 220.51n 0
+ 232.50n 0 232.51n 1
+ 248.50n 1 248.51n 0
+ 260.50n 0 260.51n 1
+ 276.50n 1 276.51n 0
+ 300.50n 0 300.51n 2
+ 316.50n 2 316.51n 0
+ 340.50n 0 340.51n 2
+ 356.50n 2 356.51n 0
+ 380.50n 0 380.51n 2
+ 396.50n 2 396.51n 0
+ 420.50n 0 420.51n 2
+ 436.50n 2 436.51n 0
+ 460.50n 0 460.51n 2
+ 476.50n 2 476.51n 0
+ 500.50n 0 500.51n 2
+ 516.50n 2 516.51n 0
+ 540.50n 0 540.51n 3
+ 556.50n 3 556.51n 0
+ 580.50n 0 580.51n 3
+ 596.50n 3 596.51n 0
+ 620.50n 0 620.51n 3
+ 636.50n 3 636.51n 0
+ 660.50n 0 660.51n 3
+ 676.50n 3 676.51n 0
+ 700.50n 0 700.51n 3
+ 716.50n 3 716.51n 0
+ 740.50n 0 740.51n 3)

xdut vdda 0 pd cals a7 b7 ibcp ibota intrst vref vint ckc 0 0 0 0 0 0 0 0 gt_pfdcp
xw_vint vint 0 cparasitic c=10f
xw_vref vref 0 cparasitic c=10f
xw_ckc ckc 0 cparasitic c=12f
xfl vddf 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
xl1 q1 vddf 0 qload
xl2 q2 vddf 0 qload
xl3 q3 vddf 0 qload
xl4 q4 vddf 0 qload
xl5 q5 vddf 0 qload
xl6 q6 vddf 0 qload
xl7 q7 vddf 0 qload

* KLU read the same figures as the default solver at tt for 6 % less CPU.
.option method=gear reltol=1e-4 klu
.save v(vdda) v(a7) v(b7) v(intrst) v(tag) v(vint) v(vref) v(xdut.vg) i(vdda)
.option norefvalue
.tran 10p 757n
.control
run
set wr_vecnames
set wr_singlescale
* voltage across Cint: the pump's charge, free of the reference's slow moves
let vcint = v(vint) - v(xdut.vg)
wrdata pfdcp_gain.txt v(vdda) v(a7) v(b7) v(intrst) v(tag) v(vint) vcint
meas tran iavg avg i(vdda) from=109n to=757n
let pfdcp_power_uw = -iavg * v(vdda)[0] * 1e6
echo "pfdcp_power_uw = $&pfdcp_power_uw"
.endc
.end
