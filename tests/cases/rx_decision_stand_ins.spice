* SUPPLY AND WORD CLOCKS
* Both ck4 clocks rise through half the rail at {word_start} and every 4 ns after it.
vsupply vdd 0 1.8
vck4 ck4 0 pulse(0 1.8 {word_start - 25p} 50p 50p 1.95n 4n)
vck4_small ck4_small 0 pulse(0 1.8 {word_start - 25p} 50p 50p 1.95n 4n)

* WORDS
* Word 0 starts at {word_start} and bit k of main<n> or small<n> is q<n> or sq<n> in word k. A word
* holds only from 1 to 3 ns after its ck4 edge and is inverted for the rest of it, so a read at
* another phase sees the complement.
.func bit(mask, index) {floor(mask/2^index) - 2*floor(mask/2^(index + 1))}
bword word 0 v = floor((time - {word_start})/4n)
bvalid valid 0 v = abs(time - {word_start} - 4n*v(word) - 2n) < 1n ? 1 : 0
bq0 q0 0 v = 1.8*abs(1 - v(valid) - bit({main0}, v(word)))
bq1 q1 0 v = 1.8*abs(1 - v(valid) - bit({main1}, v(word)))
bq2 q2 0 v = 1.8*abs(1 - v(valid) - bit({main2}, v(word)))
bq3 q3 0 v = 1.8*abs(1 - v(valid) - bit({main3}, v(word)))
bq4 q4 0 v = 1.8*abs(1 - v(valid) - bit({main4}, v(word)))
bq5 q5 0 v = 1.8*abs(1 - v(valid) - bit({main5}, v(word)))
bq6 q6 0 v = 1.8*abs(1 - v(valid) - bit({main6}, v(word)))
bq7 q7 0 v = 1.8*abs(1 - v(valid) - bit({main7}, v(word)))
bq8 q8 0 v = 1.8*abs(1 - v(valid) - bit({main8}, v(word)))
bq9 q9 0 v = 1.8*abs(1 - v(valid) - bit({main9}, v(word)))
bq10 q10 0 v = 1.8*abs(1 - v(valid) - bit({main10}, v(word)))
bq11 q11 0 v = 1.8*abs(1 - v(valid) - bit({main11}, v(word)))
bq12 q12 0 v = 1.8*abs(1 - v(valid) - bit({main12}, v(word)))
bq13 q13 0 v = 1.8*abs(1 - v(valid) - bit({main13}, v(word)))
bq14 q14 0 v = 1.8*abs(1 - v(valid) - bit({main14}, v(word)))
bq15 q15 0 v = 1.8*abs(1 - v(valid) - bit({main15}, v(word)))
bsq0 sq0 0 v = 1.8*abs(1 - v(valid) - bit({small0}, v(word)))
bsq1 sq1 0 v = 1.8*abs(1 - v(valid) - bit({small1}, v(word)))
bsq2 sq2 0 v = 1.8*abs(1 - v(valid) - bit({small2}, v(word)))
bsq3 sq3 0 v = 1.8*abs(1 - v(valid) - bit({small3}, v(word)))
bsq4 sq4 0 v = 1.8*abs(1 - v(valid) - bit({small4}, v(word)))
bsq5 sq5 0 v = 1.8*abs(1 - v(valid) - bit({small5}, v(word)))
bsq6 sq6 0 v = 1.8*abs(1 - v(valid) - bit({small6}, v(word)))
bsq7 sq7 0 v = 1.8*abs(1 - v(valid) - bit({small7}, v(word)))
bsq8 sq8 0 v = 1.8*abs(1 - v(valid) - bit({small8}, v(word)))
bsq9 sq9 0 v = 1.8*abs(1 - v(valid) - bit({small9}, v(word)))
bsq10 sq10 0 v = 1.8*abs(1 - v(valid) - bit({small10}, v(word)))
bsq11 sq11 0 v = 1.8*abs(1 - v(valid) - bit({small11}, v(word)))
bsq12 sq12 0 v = 1.8*abs(1 - v(valid) - bit({small12}, v(word)))
bsq13 sq13 0 v = 1.8*abs(1 - v(valid) - bit({small13}, v(word)))
bsq14 sq14 0 v = 1.8*abs(1 - v(valid) - bit({small14}, v(word)))
bsq15 sq15 0 v = 1.8*abs(1 - v(valid) - bit({small15}, v(word)))

* ODD LSB LATCH
* clkb_small has the bench's edges, rising through half the rail 46 ps after every whole nanosecond
* when {clkb_low} is 0. dd changes {lsb_early} after every {lsb_every}-th of those edges up to 22.8 ns
* and {lsb_late} after them later, and ck2_l changes {capture} after every {capture_every}-th edge.
vclkb_small clkb_small 0 pulse(1.8 {clkb_low} 0.44n 150p 150p 381p 1n)
.subckt odd_lsb_demux
blsb lsb 0 v = floor((time - 46p - (time < 22.8n ? {lsb_early} : {lsb_late}))/({lsb_every}*1n))
bdd dd 0 v = 1.8*(v(lsb) - 2*floor(v(lsb)/2))
bcapture capture 0 v = floor((time - 46p - {capture})/({capture_every}*1n))
bck2 ck2_l 0 v = 1.8*(v(capture) - 2*floor(v(capture)/2))
.ends
.subckt decision_path
xdemux_odd_lsb odd_lsb_demux
.ends
xsmall decision_path
