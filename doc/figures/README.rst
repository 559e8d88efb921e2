Figures
=======

The PNG files in this folder are generated and must not be edited by hand. With the pinned
matplotlib a second run writes the same bytes, so a figure that shows up in a diff means that
its generator or its inputs changed.

.. list-table::
   :header-rows: 1

   * - file
     - contents
     - generator
   * - cascade_spectrum.png
     - output spectrum of the ideal cascade at -6 dBFS
     - ``python -m oroprim.model cascade``
   * - cascade_sndr_amplitude.png
     - SNDR against input amplitude, ideal and with one draw of mismatch
     - ``python -m oroprim.model cascade``
   * - cascade_sndr_mismatch.png
     - median and worst SNDR against the CT mismatch bound
     - ``python -m oroprim.model cascade``
   * - ota_bode.png
     - open-loop gain and phase of the OTA at tt and ss_hot, extracted netlist
     - ``make study-ota`` (benches/study/ota_bode_plot.py)

Run the cascade command again after a change to the behavioural model, and ``make study-ota``
after a change to the OTA, and commit the new files with that change. ``make study-ota``
simulates the extracted OTA first, which takes about a minute.
