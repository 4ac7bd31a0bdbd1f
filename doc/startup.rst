Power-up from zero supplies
===========================

Written by scripts/record.py from ``make startup`` at commit 7703909. The netlist column is as signoff names it, which is schematic while any block of the deck is still a schematic, with the drawn blocks extracted. Do not edit.

Every row is reported, with no limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Value
     - Limit
     - Netlist
     - Status
   * - startup_settle
     - fast_hot
     - 30.11 ms
     - no limit
     - schematic
     - reported
   * - startup_mic
     - fast_hot
     - 0.3273 V
     - no limit
     - schematic
     - reported
   * - startup_model
     - fast_hot
     - 29.75 ms
     - no limit
     - schematic
     - reported
