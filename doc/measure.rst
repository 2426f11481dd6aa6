Measurement package
===================

The figures of the mixer testbenches are computed by ``mixmeas``, a Tcl package in bench/measure that runs in plain tclsh. The post step of a testbench loads it, reads the waveform file written by its deck and prints each figure as ``name = number``::

    lappend auto_path bench/measure
    package require mixmeas
    set wave [mixmeas::waveform tran.dat]
    set window [mixmeas::window $wave 20e-9 100e-9 10e6 [expr {1.0 / (40 * 2.475e9)}]]
    lassign [mixmeas::tones $window out {2.465e9 2.475e9 2.485e9}] lower lo upper
    set input [lindex [mixmeas::tone $window ifd 10e6] 0]
    puts "conversion_gain_db = [mixmeas::gain [lindex $upper 0] $input]"
    puts "lo_feedthrough_dbc = [mixmeas::feedthrough [lindex $lo 0] [lindex $upper 0]]"

Every procedure returns a complete figure or raises a Tcl error whose message names the file, line or argument at fault. No procedure returns zero or an empty string in place of an error.

Waveforms
---------

The deck writes its vectors with ``wrdata`` after ``set wr_singlescale`` and ``set wr_vecnames``. The file then starts with one line of vector names, of which the first is ``time``, and holds one row for each time point. Time must increase from row to row, so ``numdgt`` must be large enough that neighbouring time points print differently.

Tones
-----

A window is one or more whole periods of the base frequency (the IF) and must lie inside the data to within 1e-9 of its length. It is resampled by linear interpolation on the uniform grid with the fewest points whose step does not exceed the step asked for (1/(40 f_LO) in the testbenches). When the time points in the window are uniform and no coarser than that step, the grid is placed on the points themselves, because linear interpolation between 10 ps samples of a 2.5 GHz tone loses about 0.2 % of its amplitude. Data from ``linearize`` at 10 ps therefore passes through unchanged.

``tones`` fits a constant and one sine for each listed frequency to a column by least squares on that grid. It returns the peak amplitude and the phase of each tone, with the phase that of cos(2 pi f t + phase) in simulation time. Where the tones and their images are orthogonal over the window, the result equals a DFT evaluated at the exact frequency. Elsewhere the fit keeps the DC offset and the images of the listed tones out of every reading. A tone that is present but not listed still leaks into a reading as it would into a DFT (2f_LO puts 0.13 % of itself into an LO at 247.5 cycles). The LO is therefore read together with both sidebands. This matters most at the 2.4425 GHz band point and with a 20 MHz IF, where a plain DFT moves an LO at -30 dBc by up to 0.7 dB (synthetic cases of tests/measure.test).

Compression
-----------

``compression`` takes the (drive, gain) pairs of a stepped sweep, in any order. The drive is the peak differential IF amplitude in V and the gain is in dB. The gain is fitted by a quadratic in the square of the drive. The constant term is the small-signal gain, and the 1-dB input is the least drive at which the fit falls 1 dB below it. That input must lie within the swept drives, so the last run of the sweep must go past the expected 1-dB point. The output power there is the input times the 1-dB gain. ``confirm`` checks one last run made at that input.

Output power is the peak differential voltage referred to 50 ohm, P = V_peak^2 / (2 x 50 ohm).

Procedures
----------

.. list-table:: mixmeas procedures
   :header-rows: 1

   * - Procedure
     - Arguments
     - Result
     - Errors
   * - ``waveform path``
     - file written by ``wrdata``
     - dict of vector name to list of values
     - missing or unreadable file, empty file, fewer than two time points, no vector names on the first line, first name not ``time``, a name given twice, a row with another number of fields, a field that is not a finite number, time that does not increase
   * - ``column wave name``
     - waveform, vector name
     - list of values
     - no such column
   * - ``window wave start length base step``
     - waveform, start and length in s, base frequency in Hz, largest grid step in s
     - window for ``tones`` (a dict with the grid ``step`` and ``count``)
     - a non-numeric start, a length, base or step that is not positive, a window shorter than one base period or not a whole number of them, a window outside the data
   * - ``tones window column frequencies``
     - window, column name, list of frequencies in Hz
     - list of {amplitude phase}, one for each frequency, amplitude in the column's unit, phase in rad
     - not a window, no frequency, a frequency that is not positive or not below half the grid rate, frequencies that cannot be separated (a frequency given twice), no such column
   * - ``tone window column frequency``
     - as ``tones`` with one frequency
     - {amplitude phase}
     - as ``tones``
   * - ``gain output input``
     - peak amplitudes, both differential
     - 20 log10(output / input) in dB
     - an amplitude that is not a positive number
   * - ``least gains``
     - list of gains in dB
     - lowest gain
     - empty list, a gain that is not a number
   * - ``flatness gains``
     - list of gains in dB
     - highest minus lowest in dB
     - fewer than two gains, a gain that is not a number
   * - ``feedthrough lo wanted``
     - LO and wanted sideband amplitudes at the output
     - 20 log10(lo / wanted) in dBc
     - an amplitude that is not a positive number
   * - ``dbm peak``
     - peak differential voltage in V
     - output power in dBm into 2 x 50 ohm
     - a voltage that is not a positive number
   * - ``vce wave pairs``
     - waveform, list of {collector emitter} column names
     - largest collector less emitter voltage at any time point of the file, in V
     - no pairs, an entry that is not two names, no such column
   * - ``vbc wave pairs``
     - waveform, list of {base collector} column names
     - largest base less collector voltage at any time point, in V
     - as ``vce``
   * - ``mean wave column start length``
     - waveform, column name, window start and length in s
     - mean over the window by trapezoids on the simulator's time points, cut at the window edges
     - a non-numeric start or a length that is not positive, a window outside the data, no such column
   * - ``compression sweep``
     - list of {drive gain}, drive as peak differential input in V, gain in dB
     - dict with ``input`` (V), ``output_dbm``, ``small_signal_db``, ``gain_db`` (small-signal less 1 dB) and ``residual_db`` (largest misfit)
     - fewer than three runs, an entry that is not a pair, a drive that is not positive, a gain that is not a number, two runs at the same drive, a singular fit, a sweep that never reaches 1 dB of compression, a sweep that starts past its 1-dB point
   * - ``confirm fit drive gain ?tolerance?``
     - result of ``compression``, drive and gain of the last run, tolerance in dB (default 0.1)
     - last gain less the 1-dB gain, in dB
     - not a fit, a drive more than the tolerance from the fitted input, a gain more than the tolerance from small-signal less 1 dB

tests/measure.test checks each tone against synthetic waveforms within 0.1 % of its amplitude, including off-bin tones at 2.485 GHz (247.5 LO cycles in 100 ns), a DC offset and a 2f_LO tone. It checks the 1-dB input against a tanh differential pair, whose fundamental follows from the partial fractions of tanh, within 0.1 dB, the least gain and the flatness over three unequal gains in all six orders, and each error above with a case of its own.
