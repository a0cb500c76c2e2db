..
   Made by `make doc-timing` (scripts/powerup_timing.py) from chan_start in build/signoff/rombo_front/spec/chan_start,
   at commit 177b64b. CI does not check it.

.. list-table:: Power-up and SETTLE as run in chan_start at tt, 37 C
   :header-rows: 1

   * - Interval
     - VDDD and SETTLE before VDDA
     - VDDD and SETTLE 10 ms after VDDA
   * - VDDA within 90 % of its final value, from power-up
     - 0.91 ms
     - 0.91 ms
   * - VDDD within 90 %, from power-up
     - 0.1 ms
     - 11.1 ms
   * - SETTLE high, from power-up
     - 0.06 ms
     - 11.1 ms
   * - SETTLE falls, after VDDA and VDDD are both up
     - 19.1 ms
     - 19.9 ms
   * - switches open, after SETTLE falls
     - 42.2 ms
     - 42.2 ms
