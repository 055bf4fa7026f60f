# Read access margin

The access rows allow 1.2 ns at tt and 2.0 ns at every corner, from the clock pin to the set-dominant
latch's output. We aim for 10% under each limit on the slowest read of the drawn column, row 0 at the far
end of lbl0. The worst corner of the second row is ss. This record keeps the three attempts made to reach
that aim and what bounds the result.

| Step | Circuit | tt (ns) | ss (ns) | Margin at tt | Margin at ss |
|---|---|---|---|---|---|
| start | sizes of the previous release, row 0 with 9.6 fF on lbl0 | 1.187 | 1.923 | 1.1% | 3.9% |
| 1 | wordline path: row gates 1.2 um N, driver 0.75/3.0 um, rwl_en P 5 um | 1.138 | 1.844 | 5.2% | 7.8% |
| 2 | read port 0.6 um, with the address buffers that keep the decoder's guard at ff | 1.105 | 1.780 | 7.9% | 11.0% |
| 3a | the drawn column extracted, periphery behind the header, read port 0.6 um | 1.132 | 1.825 | 5.7% | 8.8% |
| 3b | the same with the read port at 0.8 um and the cell redrawn 0.2 um taller | 1.111 | 1.784 | 7.5% | 10.8% |
| 3c | 3b with the old wordline turned off sooner (0.75 um enable P, 1.5 um driver N) | 1.126 | 1.808 | 6.2% | 9.6% |
| 4 | 3c with a 1.0 um latch reset stack and a 1.3 um GBL precharge | 1.129 | 1.813 | 5.9% | 9.3% |

Steps 1 and 2 ran on a copy of the read_path bench with 9.6 fF on lbl0 and the schematic column, step 3a
on a copy with the extracted column behind the header, and steps 3b to 4 on the read_path bench itself. Step 3b read 1.108 ns at tt and
1.782 ns at ss with the step halved (5 ps). Step 3c gave back 15 ps at tt and 24 ps at ss, because 3b failed
the checkerboard at fs: its old wordline fell so late that the latch reset ended before GBL was high again
(design notes, "Latch left set at fs"). Step 4 is the circuit that is signed off (sign-off run of commit
5026224). Its wider reset and GBL devices load GBL and sdl a little more, so that a 0 read right after a 1
is cleared under mismatch (design notes, "Latch left set after a read of 1 under mismatch").

Changes tried and not kept, on the same copy at tt and ff: predecode gates of twice the width (the address
flip-flops' output NOR then rose 90 ps later), wider address buffers (0.6/1.2 and 1.0/2.0 um, slower
because they load the slave node), a wider P in the predecode nands (slower select), a 1.0/4.0 um wordline
driver (3 ps gained), and a last chain stage of 0.8/1.6 um (the clock_gen bench then left 95 ps between the
predecode and rwl_en at ff, under the 100 ps guard).

## What bounds it
At tt the read spends 615 ps from the clock pin to rwl_en, 120 ps to the wordline, about 200 ps on the
local bitline and 200 ps through the merge NAND, the GBL and the latch. The wordline enable must rise at
least 100 ps after the old row's predecode falls, and that guard binds at ff, where the chain and the
decoder both run fastest (107 ps on the read path). Both scale alike with process, supply and temperature,
so the same chain leaves 176 ps at tt and 280 ps at ss, and about 76 ps of the tt access is the guard's
scaling. Taking it back needs a wordline enable timed from a replica of the decoder instead of a fixed
chain. The merge and latch stages sit in the drawn slice, whose capture point stands 1.7 ps inside its
band at fs, so resizing them means redrawing the slice and centring the capture point again. The wordline's
turn-off, which must leave the latch reset time to act at fs, costs the rise a little more. The access at tt
therefore stays 5.9% under its limit and the slowest corner (ss) 9.3% under the 2.0 ns limit, short of the
10% aimed for at both.
