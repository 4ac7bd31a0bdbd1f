Sound at the source during the search
=====================================

Written by scripts/record.py from ``make sound`` at commit 443687a. The netlist column is as signoff names it, which is schematic while any block of the deck is still a schematic, with the drawn blocks extracted. Do not edit.

4 of the 4 cases with a limit meet it.

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Value
     - Limit
     - Netlist
     - Status
   * - trim_sound
     - typical_search_delay_0_tone_phase_0
     - 2.555 mV
     - at most 25 mV
     - schematic
     - met
   * - trim_sound
     - typical_search_delay_0_tone_phase_180
     - 13.23 mV
     - at most 25 mV
     - schematic
     - met
   * - trim_sound
     - typical_search_delay_640u_tone_phase_0
     - 13.07 mV
     - at most 25 mV
     - schematic
     - met
   * - trim_sound
     - typical_search_delay_640u_tone_phase_180
     - 2.39 mV
     - at most 25 mV
     - schematic
     - met
