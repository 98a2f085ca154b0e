* ============================================================================
* dummy_cell.spice   read-path dummy on the other bitline
* ============================================================================

.subckt dummy_cell rwl rbl rst vss

* same RT as gc_cell, so RBL and RBLR carry equal drains and RWL coupling
XRT  rbl  rwl  mid  vss  sg13_lv_nmos  w=1.5u  l=0.13u
* resets the inner node in every precharge, so no compare is remembered;
* minimum size, because only the RT drain junction hangs on that node
XRS  mid  rst  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u

.ends dummy_cell
