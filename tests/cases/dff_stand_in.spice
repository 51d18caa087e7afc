* Ideal stand-ins for dff and demux_ckgate with a known setup and hold, for tests/test_demux_dff.py.
* The flip-flop samples d delayed by setup_time into m through 2 kOhm while ck is high and ck
* delayed by window is low, and q is m delayed by 20 ps. A data edge is taken cleanly up to about
* setup_time before ck and still moves q up to about window - setup_time after it.
.subckt dff d ck q qb vdd vss setup_time=8p window=24p
tdata d vss late vss z0=100 td={setup_time}
rdata late vss 100
tclock ck vss ck_late vss z0=100 td={window}
rclock ck_late vss 100
bsample vss m i = (v(ck) - v(ck_late) > {vdd/2}) ? (v(late) - v(m))/2e3 : 0
cm m vss 1f
rleak m vss 1e12
bm held vss v = v(m)
tout held vss out vss z0=100 td=20p
rout out vss 100
bq q vss v = v(out)
bqb qb vss v = {vdd} - v(out)
.ends dff

.subckt demux_ckgate ck en y vdd vss
by y vss v = v(ck)
.ends demux_ckgate
