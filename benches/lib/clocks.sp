* I and Q clocks at f0 through kit inverters. At the operating point they sit at phase_i * vdd and
* phase_q * vdd, both phase * vdd unless set apart. In a
* transient with phase = 1, t = 0 falls a quarter period after an I rising edge, so the I clock rises
* at 3/4 period and every period after; with phase = 0 it rises at 1/4 period.
.subckt bench_clock out outb vdd vss params: first=0 second=1 delay=0 period=1u
vsource src vss pulse({first} {second} {delay} 1n 1n {period/2-1n} {period})
xa outb src vdd vss sg13g2_inv_2
xb out outb vdd vss sg13g2_inv_2
.ends bench_clock

.param phase_i={phase} phase_q={phase}
xcki ck_i ck_ib vdd 0 bench_clock first={vdd*phase_i} second={vdd*(1-phase_i)} delay={0.25/f0} period={1/f0}
xckq ck_q ck_qb vdd 0 bench_clock first={vdd*phase_q} second={vdd*(1-phase_q)} delay={0.5/f0} period={1/f0}

* one exchange line; role 0 feeds back until the first step, role 1 takes over there, role 2 a
* period later, and every line is high for one I period in three
.subckt bench_ring out vdd vss params: role=0 rotate=0 delay=0 period=1u
vsource src vss pulse({role == 0 ? vdd : 0} {role == 0 ? vdd*(1-rotate) : vdd*rotate}
+ {role == 2 ? delay+period : delay} 1n 1n {role == 0 ? 2*period-1n : period-1n} {3*period})
xa outb src vdd vss sg13g2_inv_2
xb out outb vdd vss sg13g2_inv_2
.ends bench_ring
