* col_buf roles: the names the project reaches its devices by (lib/leafspice.tcl zt::leaf).
* zt role follower XMf
* zt role source XMb
* zt role ref XMref col_buf_ref
* col_buf: the column buffer. It carries the held CDS pair out of the column
* to the input of the next release's single-slope ADC (spec `buffer`: its
* load and its window), one level at a time: vs first, then vr.
* Why one buffer read in turn and not two: its own threshold, and every other
* offset of its path, is common to both levels and cancels in vr - vs (a pair
* of followers, one per level, would put sqrt(2) x 2.2 mV um / sqrt(WL) of
* PMOS Vth mismatch into the offset row: 30 um2 a device for 0.5 mV).
* Why vs first: the follower's gate g keeps the level read last; the one read
* first shares charge with it (Cg / C_hold, about 0.3 %). Read after vr of the
* previous read, which sits at the reset level like the vr now, vs takes a
* share of (vr - vs): a gain error, with no memory of the previous row's signal.
* Follower: a PMOS with its n-well on its own source (no body effect: gain
* 0.99, DC INL under 0.12 % over the 0.5 V range at all 45 grid points), wide
* and short so it runs in weak inversion at 0.3 uA (|Vgs| 0.13-0.40 V), which
* keeps its output, vr + |Vgs|, under the current source at the column's top
* (vr up to 0.96 V at FF 1.32 V 125 C). An NMOS follower cannot take vs, which
* goes down to 0.04 V at SS 1.08 V -40 C.
* Read switches: transmission gates (the held levels span 0.04..0.96 V).
* Current source: W 3 / L 2 from vbp (its reference is bench-only, col_buf_ref:
* 0.1 uA into W 1 / L 2, about 0.3 uA a column).
.subckt col_buf vr vs rds rds_n rdr rdr_n vbp out vdd vss
XMsn vs rds g vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMsp vs rds_n g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMrn vr rdr g vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMrp vr rdr_n g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMf vss g out out sg13_lv_pmos w=10u l=0.3u ng=2 m=1
XMb out vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 m=1
.ends col_buf

* col_buf_ref: diode-connected PMOS reference; fed 0.1 uA it sets vbp for
* about 0.3 uA a column. One per array (the spine keeps it in the bench).
.subckt col_buf_ref vbp vdd
XMref vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
.ends col_buf_ref
