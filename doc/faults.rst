Planted faults
==============

1 Faults and their rows
-----------------------

Three deliberate test bugs check that the sign-off rows see a broken
circuit or controller, and a fourth, which removes a timing exception of
the controller's flow, is described with the flow. Each is a patch under tests/faults/ and has its
[[fault]] entry at the end of signoff/pelmdll.toml. signoff applies the
patch to a copy of the project, reruns the row named by the entry at every
corner and requires a passing item to fail. A bench that stops or prints no
figure does not count as a catch. No patch is a switch in the product.

The table below lists the faults.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Patch
     - Block
     - Row
     - Bench
   * - pump_down_cascode.patch
     - cells/pump.sp
     - pump_mismatch
     - pump, about 5 CPU s a corner
   * - line_kline_ratio.patch
     - cells/line.sp
     - bandwidth_high
     - model, 650 to 1,050 CPU s a corner
   * - logic_loss_armed_at_close.patch
     - rtl/pelmdll_lock_detect.sv
     - logic_bench
     - logic, under 1 CPU s

2 Pump: down cascode undersized
-------------------------------

The down cascode Ndnc keeps 16 of its 256 fins, while its twin Nmnc in the
mirror branch keeps all of them. Ndnc then needs more gate voltage than its
booster can give, so the boost loop runs out of range (boost_dn_margin_mv
goes negative), x of the down source falls and the down output resistance
drops to a tenth of the up side's. The bias still runs and the up current
is unchanged. pump_mismatch (at most 4%) catches it at every corner.

The figures of the signoff sim of commit f33efb0 on a patched copy are
given below, with those of the CI run of commit 0ebaac0 as clean.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - mismatch_pct (clean 0.082, 0.140, 0.119)
     - 12.06
     - 18.52
     - 7.07
   * - rout_up_mohm
     - 6.09
     - 3.15
     - 3.09
   * - rout_dn_mohm
     - 0.417
     - 0.329
     - 0.549
   * - iup_ua
     - 39.78
     - 39.93
     - 39.58
   * - idn_ua
     - 35.40
     - 33.35
     - 36.99
   * - boost_dn_margin_mv
     - -32.9
     - -18.1
     - -40.9
   * - cpu_s
     - 5.2
     - 2.5
     - 4.1

3 Line: k_line off its ratio
----------------------------

The stage current of the line is the sum of a vctrl converter and a
converter of half of vdd (design notes, 2.48). The patch gives the vctrl
converter 7.5k instead of 10k, so k_line grows by a third, and the other
converter 28.9k instead of 14.7k, so the stage current at vctrl = vdd/2 is
kept. The band search runs at the preset level, vdd/2, and finds the same
bands as the clean line, so the model bench completes and only the loop
gain G at the searched bands moves. The closed-loop bandwidth then rises
above its 20 MHz limit, and bandwidth_high (at most 20 MHz) catches it.

The figures of the signoff sim of commit f33efb0 on a patched copy are
given below, with the CI run of commit 0ebaac0 beside them.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - bands searched at N = 10 to 18 (same as clean)
     - 6, 8, 10, 11, 13
     - 8, 10, 12, 13, 15
     - 4, 6, 8, 9, 11
   * - rj_kline_per_v at N = 18 (clean)
     - 1.776 (1.324)
     - 1.570 (1.168)
     - 1.903 (1.441)
   * - rj_gain at N = 18 (clean)
     - 0.413 (0.308)
     - 0.341 (0.254)
     - 0.463 (0.351)
   * - bw_max_mhz (clean)
     - 23.80 (16.26)
     - 19.84 (13.79)
     - 28.08 (19.11)
   * - bw_min_mhz (clean)
     - 19.77 (13.93)
     - 16.62 (11.66)
     - 23.77 (16.74)
   * - cpu_s
     - 694
     - 529
     - 901

bandwidth_high is missed at tt and ff and met at ss, 0.16 MHz under its
limit, because ss has the lowest gain of the three. The other rows of the
model bench (relock, cold_start, random_jitter and their stretch rows) were
met at every corner in these runs.

The model bench now makes its noise runs at ss alone. On patched copies of
commit 1962abf, bw_max_mhz is 23.80 MHz at tt (cpu_s 660) and 28.08 MHz at
ff (cpu_s 1,018), as above. At ss the patched line gives rj_ps 2.84 ps
(signoff sim of commit d07349a), so random_jitter, which is judged at ss
alone and would need one rerun, does not catch this fault (design notes,
2.123).

4 Logic: loss of lock armed at the close
----------------------------------------

The lock detector raises loss after 4 consecutive misses whether or not
lock has been flagged, so loss of lock is armed at the close instead of
after lock (DR-9). The patch is built with make all, because pelmodel wraps
the Verilated controller. A close whose first windows miss while the loop
pulls in then opens the loop again and sets lock lost, and the close starts
over. The existing cases of the logic bench catch it, and no case was
added.

In the signoff sim of commit f33efb0 on a patched copy, logic_bench gave
151 failed checks in 44 of the 66 cases (cpu_s 0.20). The cold starts at
N = 14 and 18 never flag lock, 14 relock cases fail, lock_loss
reads STATUS 0x12 (busy and lock lost) and close_timeout sees no lock
timeout, because loss opens the loop first. The cold starts at N = 10, 12
and 16 still lock. The unpatched project gave 0 failures in 66 cases
(cpu_s 0.15).
