* ---------------------------------------------------------------------------
* glitch_words.sp   slave code words of the glitch bench
* ---------------------------------------------------------------------------
* Made by python3 benches/glitch.py --words. Write k starts at tfirst + k twrite,
* on a CLK rise, and wr_s is high for its first clk_q cycle. Runs below 466 MHz
* take the fine sequence, the others the coarse sequence.
*
* fine sequence
*  write  coarse  fine   crossing
*      0       1     0   coarse 0 to 1
*      1       2     0   coarse 1 to 2
*      2       2     1   fine 0 to 1
*      3       2     2   fine 1 to 2
*      4       2     3   fine 2 to 3
*      5       2     4   fine 3 to 4
*      6       2     5   fine 4 to 5
*      7       2     6   fine 5 to 6
*      8       2     7   fine 6 to 7
*      9       2     8   fine 7 to 8
*     10       2     9   fine 8 to 9
*     11       2    10   fine 9 to 10
*     12       2    11   fine 10 to 11
*     13       2    12   fine 11 to 12
*     14       2    13   fine 12 to 13
*     15       2    14   fine 13 to 14
*     16       2    15   fine 14 to 15
*
* coarse sequence
*  write  coarse  fine   crossing
*      0       0     8   fine 0 to 8
*      1       1     8   coarse 0 to 1
*      2       0    15   coarse 1/8 to 0/15
*      3       1     8   coarse 0/15 to 1/8
*      4       2     8   coarse 1 to 2
*      5       1    15   coarse 2/8 to 1/15
*      6       2     8   coarse 1/15 to 2/8
*      7       3     8   coarse 2 to 3
*      8       2    15   coarse 3/8 to 2/15
*      9       3     8   coarse 2/15 to 3/8
*     10       4     8   coarse 3 to 4
*     11       3    15   coarse 4/8 to 3/15
*     12       4     8   coarse 3/15 to 4/8
*     13       5     8   coarse 4 to 5
*     14       4    15   coarse 5/8 to 4/15
*     15       5     8   coarse 4/15 to 5/8
*     16       6     8   coarse 5 to 6
*     17       5    15   coarse 6/8 to 5/15
*     18       6     8   coarse 5/15 to 6/8
*     19       7     8   coarse 6 to 7
*     20       6    15   coarse 7/8 to 6/15
*     21       7     8   coarse 6/15 to 7/8
*     22       6     8   coarse 7 to 6
*     23       5     8   coarse 6 to 5
*     24       4     8   coarse 5 to 4

.param nfine=17 ncoarse=25
.param nwrites={fclk_mhz < 466 ? nfine : ncoarse}
.param twrite={8*tper}
.param tfirst={0.3n+6*tper}
.param tstop={tfirst+nwrites*twrite}

vwr  wr_src  0 pulse(0 {vdd} {tfirst} 40p 40p {4*tper-40p} {twrite})

.if (fclk_mhz < 466)
vcs0 cs0_src 0 pwl(0 0
+ {tfirst+0*twrite} 0 {tfirst+0*twrite+40p} {vdd}
+ {tfirst+1*twrite} {vdd} {tfirst+1*twrite+40p} 0
+ )
vcs1 cs1_src 0 pwl(0 0
+ {tfirst+1*twrite} 0 {tfirst+1*twrite+40p} {vdd}
+ )
vcs2 cs2_src 0 0
vfs0 fs0_src 0 pwl(0 0
+ {tfirst+2*twrite} 0 {tfirst+2*twrite+40p} {vdd}
+ {tfirst+3*twrite} {vdd} {tfirst+3*twrite+40p} 0
+ {tfirst+4*twrite} 0 {tfirst+4*twrite+40p} {vdd}
+ {tfirst+5*twrite} {vdd} {tfirst+5*twrite+40p} 0
+ {tfirst+6*twrite} 0 {tfirst+6*twrite+40p} {vdd}
+ {tfirst+7*twrite} {vdd} {tfirst+7*twrite+40p} 0
+ {tfirst+8*twrite} 0 {tfirst+8*twrite+40p} {vdd}
+ {tfirst+9*twrite} {vdd} {tfirst+9*twrite+40p} 0
+ {tfirst+10*twrite} 0 {tfirst+10*twrite+40p} {vdd}
+ {tfirst+11*twrite} {vdd} {tfirst+11*twrite+40p} 0
+ {tfirst+12*twrite} 0 {tfirst+12*twrite+40p} {vdd}
+ {tfirst+13*twrite} {vdd} {tfirst+13*twrite+40p} 0
+ {tfirst+14*twrite} 0 {tfirst+14*twrite+40p} {vdd}
+ {tfirst+15*twrite} {vdd} {tfirst+15*twrite+40p} 0
+ {tfirst+16*twrite} 0 {tfirst+16*twrite+40p} {vdd}
+ )
vfs1 fs1_src 0 pwl(0 0
+ {tfirst+3*twrite} 0 {tfirst+3*twrite+40p} {vdd}
+ {tfirst+5*twrite} {vdd} {tfirst+5*twrite+40p} 0
+ {tfirst+7*twrite} 0 {tfirst+7*twrite+40p} {vdd}
+ {tfirst+9*twrite} {vdd} {tfirst+9*twrite+40p} 0
+ {tfirst+11*twrite} 0 {tfirst+11*twrite+40p} {vdd}
+ {tfirst+13*twrite} {vdd} {tfirst+13*twrite+40p} 0
+ {tfirst+15*twrite} 0 {tfirst+15*twrite+40p} {vdd}
+ )
vfs2 fs2_src 0 pwl(0 0
+ {tfirst+5*twrite} 0 {tfirst+5*twrite+40p} {vdd}
+ {tfirst+9*twrite} {vdd} {tfirst+9*twrite+40p} 0
+ {tfirst+13*twrite} 0 {tfirst+13*twrite+40p} {vdd}
+ )
vfs3 fs3_src 0 pwl(0 0
+ {tfirst+9*twrite} 0 {tfirst+9*twrite+40p} {vdd}
+ )
.else
vcs0 cs0_src 0 pwl(0 0
+ {tfirst+1*twrite} 0 {tfirst+1*twrite+40p} {vdd}
+ {tfirst+2*twrite} {vdd} {tfirst+2*twrite+40p} 0
+ {tfirst+3*twrite} 0 {tfirst+3*twrite+40p} {vdd}
+ {tfirst+4*twrite} {vdd} {tfirst+4*twrite+40p} 0
+ {tfirst+5*twrite} 0 {tfirst+5*twrite+40p} {vdd}
+ {tfirst+6*twrite} {vdd} {tfirst+6*twrite+40p} 0
+ {tfirst+7*twrite} 0 {tfirst+7*twrite+40p} {vdd}
+ {tfirst+8*twrite} {vdd} {tfirst+8*twrite+40p} 0
+ {tfirst+9*twrite} 0 {tfirst+9*twrite+40p} {vdd}
+ {tfirst+10*twrite} {vdd} {tfirst+10*twrite+40p} 0
+ {tfirst+11*twrite} 0 {tfirst+11*twrite+40p} {vdd}
+ {tfirst+12*twrite} {vdd} {tfirst+12*twrite+40p} 0
+ {tfirst+13*twrite} 0 {tfirst+13*twrite+40p} {vdd}
+ {tfirst+14*twrite} {vdd} {tfirst+14*twrite+40p} 0
+ {tfirst+15*twrite} 0 {tfirst+15*twrite+40p} {vdd}
+ {tfirst+16*twrite} {vdd} {tfirst+16*twrite+40p} 0
+ {tfirst+17*twrite} 0 {tfirst+17*twrite+40p} {vdd}
+ {tfirst+18*twrite} {vdd} {tfirst+18*twrite+40p} 0
+ {tfirst+19*twrite} 0 {tfirst+19*twrite+40p} {vdd}
+ {tfirst+20*twrite} {vdd} {tfirst+20*twrite+40p} 0
+ {tfirst+21*twrite} 0 {tfirst+21*twrite+40p} {vdd}
+ {tfirst+22*twrite} {vdd} {tfirst+22*twrite+40p} 0
+ {tfirst+23*twrite} 0 {tfirst+23*twrite+40p} {vdd}
+ {tfirst+24*twrite} {vdd} {tfirst+24*twrite+40p} 0
+ )
vcs1 cs1_src 0 pwl(0 0
+ {tfirst+4*twrite} 0 {tfirst+4*twrite+40p} {vdd}
+ {tfirst+5*twrite} {vdd} {tfirst+5*twrite+40p} 0
+ {tfirst+6*twrite} 0 {tfirst+6*twrite+40p} {vdd}
+ {tfirst+10*twrite} {vdd} {tfirst+10*twrite+40p} 0
+ {tfirst+11*twrite} 0 {tfirst+11*twrite+40p} {vdd}
+ {tfirst+12*twrite} {vdd} {tfirst+12*twrite+40p} 0
+ {tfirst+16*twrite} 0 {tfirst+16*twrite+40p} {vdd}
+ {tfirst+17*twrite} {vdd} {tfirst+17*twrite+40p} 0
+ {tfirst+18*twrite} 0 {tfirst+18*twrite+40p} {vdd}
+ {tfirst+23*twrite} {vdd} {tfirst+23*twrite+40p} 0
+ )
vcs2 cs2_src 0 pwl(0 0
+ {tfirst+10*twrite} 0 {tfirst+10*twrite+40p} {vdd}
+ {tfirst+11*twrite} {vdd} {tfirst+11*twrite+40p} 0
+ {tfirst+12*twrite} 0 {tfirst+12*twrite+40p} {vdd}
+ )
vfs0 fs0_src 0 pwl(0 0
+ {tfirst+2*twrite} 0 {tfirst+2*twrite+40p} {vdd}
+ {tfirst+3*twrite} {vdd} {tfirst+3*twrite+40p} 0
+ {tfirst+5*twrite} 0 {tfirst+5*twrite+40p} {vdd}
+ {tfirst+6*twrite} {vdd} {tfirst+6*twrite+40p} 0
+ {tfirst+8*twrite} 0 {tfirst+8*twrite+40p} {vdd}
+ {tfirst+9*twrite} {vdd} {tfirst+9*twrite+40p} 0
+ {tfirst+11*twrite} 0 {tfirst+11*twrite+40p} {vdd}
+ {tfirst+12*twrite} {vdd} {tfirst+12*twrite+40p} 0
+ {tfirst+14*twrite} 0 {tfirst+14*twrite+40p} {vdd}
+ {tfirst+15*twrite} {vdd} {tfirst+15*twrite+40p} 0
+ {tfirst+17*twrite} 0 {tfirst+17*twrite+40p} {vdd}
+ {tfirst+18*twrite} {vdd} {tfirst+18*twrite+40p} 0
+ {tfirst+20*twrite} 0 {tfirst+20*twrite+40p} {vdd}
+ {tfirst+21*twrite} {vdd} {tfirst+21*twrite+40p} 0
+ )
vfs1 fs1_src 0 pwl(0 0
+ {tfirst+2*twrite} 0 {tfirst+2*twrite+40p} {vdd}
+ {tfirst+3*twrite} {vdd} {tfirst+3*twrite+40p} 0
+ {tfirst+5*twrite} 0 {tfirst+5*twrite+40p} {vdd}
+ {tfirst+6*twrite} {vdd} {tfirst+6*twrite+40p} 0
+ {tfirst+8*twrite} 0 {tfirst+8*twrite+40p} {vdd}
+ {tfirst+9*twrite} {vdd} {tfirst+9*twrite+40p} 0
+ {tfirst+11*twrite} 0 {tfirst+11*twrite+40p} {vdd}
+ {tfirst+12*twrite} {vdd} {tfirst+12*twrite+40p} 0
+ {tfirst+14*twrite} 0 {tfirst+14*twrite+40p} {vdd}
+ {tfirst+15*twrite} {vdd} {tfirst+15*twrite+40p} 0
+ {tfirst+17*twrite} 0 {tfirst+17*twrite+40p} {vdd}
+ {tfirst+18*twrite} {vdd} {tfirst+18*twrite+40p} 0
+ {tfirst+20*twrite} 0 {tfirst+20*twrite+40p} {vdd}
+ {tfirst+21*twrite} {vdd} {tfirst+21*twrite+40p} 0
+ )
vfs2 fs2_src 0 pwl(0 0
+ {tfirst+2*twrite} 0 {tfirst+2*twrite+40p} {vdd}
+ {tfirst+3*twrite} {vdd} {tfirst+3*twrite+40p} 0
+ {tfirst+5*twrite} 0 {tfirst+5*twrite+40p} {vdd}
+ {tfirst+6*twrite} {vdd} {tfirst+6*twrite+40p} 0
+ {tfirst+8*twrite} 0 {tfirst+8*twrite+40p} {vdd}
+ {tfirst+9*twrite} {vdd} {tfirst+9*twrite+40p} 0
+ {tfirst+11*twrite} 0 {tfirst+11*twrite+40p} {vdd}
+ {tfirst+12*twrite} {vdd} {tfirst+12*twrite+40p} 0
+ {tfirst+14*twrite} 0 {tfirst+14*twrite+40p} {vdd}
+ {tfirst+15*twrite} {vdd} {tfirst+15*twrite+40p} 0
+ {tfirst+17*twrite} 0 {tfirst+17*twrite+40p} {vdd}
+ {tfirst+18*twrite} {vdd} {tfirst+18*twrite+40p} 0
+ {tfirst+20*twrite} 0 {tfirst+20*twrite+40p} {vdd}
+ {tfirst+21*twrite} {vdd} {tfirst+21*twrite+40p} 0
+ )
vfs3 fs3_src 0 pwl(0 0
+ {tfirst+0*twrite} 0 {tfirst+0*twrite+40p} {vdd}
+ )
.endif
