Schematics
==========

A leaf cell that is drawn in xschem's file format has ``xschem/CELL.sch`` and its symbol
``xschem/CELL.sym``, and these two files are the source of the cell. ``make netlists`` writes
``build/xschem/CELL.spice`` from them with the kit's xschemrc, and every bench and sign-off run
reads that netlist. Each symbol lists its pins in the order of the ``.subckt`` line, because
``spice/baitrim.spice`` and the benches instantiate the cells by position, so a symbol pin is
never reordered without changing every instance as well.

Drawing conventions
-------------------

VDDA (and VDDD where a cell has it) runs as a rail along the top of the sheet and VSS along the
bottom, and signals flow from the inputs on the left to the outputs on the right. Wires end on
the symbol pins. Net labels are placed only on ports and on nets that cross the sheet, such as
the bias lines, the load gate line D and the node X in bgr_ota. The reason for each size is
written beside its device.

Repeated units are xschem instance arrays on bus-named nets. For example, the upper half of the
range divider is ``RH[0:15]`` with its ends on ``VBG,H[1:15]`` and ``H[1:15],TAP``, and the
compensation capacitor of bgr_ota is ``C[5:1]`` on X. xschem expands an array into one line a
unit (``XRH[0]`` to ``XRH[15]``), so each unit still gets its own mismatch draw.

The ``Cw_*`` capacitors are estimated wire loads. Where a sheet has several they are grouped at
its right and joined to their nets by labels, and they go away once the cell is drawn in layout.

Every MOS instance carries fixed junction areas and perimeters (``as``, ``ad``, ``ps``, ``pd``)
from the kit's pre-layout estimate. Note that they do not follow a change of ``w`` or ``ng``.
A resized device needs new values, or all four set to 0, which lets the kit's MOS subcircuit
compute them.

The supplies run along the top and bottom of each sheet, and the branches are placed left
to right in the order in which the signal passes through them. In bgr_core the Q1 branch is
drawn mirrored, so the mirror, cascode and base lines run straight across to the Q2 branch.
Wires end on the symbol pins. Net labels are used for ports, for the buses of arrayed units
and for the nets that the benches probe by name (C1, C2, C3, E1 and X in bgr_core, read as
``xcore.c1`` and so on).

In bgr_core, ``Q1[31:0]`` with every pin on a single net gives
the 32 parallel units ``XQ1[31]`` to ``XQ1[0]``. A series string is an array whose two ends
sit on a shifted bus. For example, ``RR[0:5]`` has its P pins on ``E1,R[1:5]`` and its M pins
on ``R[1:5],X``, which gives six units in series from E1 to X. The base divider of bgr_follow
is built the same way: ``RDTa[0:17]`` and ``RDTb[0:17]`` side by side on ``VBG,DT[1:17]`` and
``DT[1:18]``, then the quad ``RDQ[3:0]``, then ``RDB[0:59]`` on ``VBD,DB[1:59]`` and
``DB[1:59],VSS``. xschem names the expanded units and nets with brackets (``XRDB[0]``,
``DB[12]``), and ngspice and netgen both accept these names.

Every MOS instance carries its junction areas and perimeters (as, ad, ps, pd) through its
own format string, and every npn carries ``selft=0``. The short texts beside the devices give
the reason for each size.

Comparison with the typed netlists
----------------------------------

Before they were drawn, bgr_core, bgr_follow and bgr_trim_sw were schematics typed out from
SPICE sources. Each drawn cell was compared by netgen with the netlist that xschem wrote from
its typed schematic at revision 022a5b6, with the kit's set-up::

    netgen -batch lvs "build/xschem/CELL.spice CELL" "REF/CELL.spice CELL" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/lvs/CELL.out

Here ``REF`` holds the netlists that ``make netlists`` wrote at 022a5b6. netgen exits 0
whatever it finds, so the verdict is read from the report. The kit devices are subcircuit
calls in both netlists. netgen keeps them as black boxes and still compares their w and l
within the kit's 1 % tolerance, but the kit's set-up deletes ng, as, ad, ps and pd, and Nx,
selft and b are not compared at all. A second check therefore lists every device line from
its model onward, without instance name and nets, and compares the two sorted lists::

    params() { awk '!/^[*.]/ && NF { for (i = 1; i <= NF; i++) if ($i ~ /=/) break;
        s = $(i - 1); for (j = i; j <= NF; j++) s = s " " $j; print s }' "$1" | sort | uniq -c; }
    diff <(params build/xschem/CELL.spice) <(params REF/CELL.spice)


bgr_core, bgr_follow and bgr_trim_sw were compared at revision af0808e and the other six
cells at revision 07039c0. For the six, the instance lines were also compared directly::

    diff <(grep '^[XC]' build/xschem/CELL.spice | sed 's/\[\([0-9]*\)\]/\1/g' | sort) \
         <(grep '^[XC]' REF/CELL.spice | sort)

For those six every line is equal, parameters included, except for the names of four nets that join only
two devices and so carry no label in the drawing. xschem names them net1 and net2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - netgen
     - Parameters
   * - bgr_core
     - 145
     - Circuits match uniquely, no property errors
     - identical
   * - bgr_follow
     - 108
     - Circuits match uniquely, no property errors
     - identical
   * - bgr_trim_sw
     - 14
     - Circuits match uniquely, no property errors
     - identical
   * - bgr_startup
     - 5
     - match, no property errors
     - identical
   * - bgr_range
     - 41
     - match, no property errors
     - identical
   * - bgr_ota
     - 37
     - match, no property errors
     - equal, nets P1 and P2 renamed
   * - bgr_bias
     - 14
     - match, no property errors
     - identical
   * - bgr_ls
     - 11
     - match, no property errors
     - identical
   * - bgr_vddd_detect
     - 18
     - match, no property errors
     - equal, nets HYS and POR_P renamed


The device count is the number of device lines in the expanded netlist, wire loads included.
netgen reports fewer (26, 10 and 14 for the first three, 11 for bgr_range and 32 for
bgr_ota), because the kit's set-up merges parallel and series units before it compares.

Drawn core
----------

The layout of bgr_core (``layout/bgr_core.py``) is judged against
``build/xschem/bgr_core.spice``. With the drawn schematic of revision af0808e,
``signoff run signoff/bgr_core.toml`` ends in SIGNOFF PASS. DRC is clean, LVS matches 145
devices and 20 ports, the extraction passes, core_pm reads 86.5 deg at fast_hot against at
least 45, and the planted fault npn_q2_as_q1 is refused by LVS. ``make
build/pex/bgr_core.spice`` followed by ``python3 tools/compare_merged.py
build/pex/bgr_core.spice build/xschem/bgr_core.spice`` reads "Circuits match uniquely."
``tools/merge_extracted.py`` and ``tools/compare_merged.py`` needed no change, because
neither reads the schematic's device names.

Simulation before and after
---------------------------

The block benches and the function row were run at typical once on the typed schematics
(revision 022a5b6, after ``make netlists``) and once on the drawn ones (revision af0808e).
Every figure that the runs print is the same to its last digit. The table gives the main
ones.

.. list-table::
   :header-rows: 1

   * - Command
     - Figure
     - 022a5b6
     - af0808e
   * - ``tools/blocksim benches/blocks/core_dc.sp typical``
     - vbg_v
     - 1.20131
     - 1.20131
   * -
     - vce1_v, vce2_v
     - 0.805025, 0.86021
     - 0.805025, 0.86021
   * -
     - idd_ua
     - 47.1275
     - 47.1275
   * -
     - vbg_drift_ppm
     - 6.91881
     - 6.91881
   * - ``tools/blocksim benches/blocks/core_loop.sp typical``
     - core_ugf_hz
     - 447914
     - 447914
   * -
     - core_pm_deg
     - 95.4175
     - 95.4175
   * -
     - core_dc_gain_db
     - 77.4958
     - 77.4958
   * - ``tools/blocksim benches/blocks/core_start.sp typical``
     - tsettle_us
     - 2.22602
     - 2.22602
   * -
     - vbg_end
     - 1.20131
     - 1.20131
   * - ``tools/blocksim benches/blocks/trim_switch.sp typical``
     - therm_lsb_27
     - 0.770599
     - 0.770599
   * -
     - binary_lsb_27
     - 0.184953
     - 0.184953
   * -
     - code0_lsb_hot
     - 8.21872
     - 8.21872
   * - ``signoff sim signoff/baitrim.toml function --corner typical --schematic``
     - vref_err_pct
     - 0.110217 %
     - 0.110217 %
   * -
     - vref_1v2
     - 1.2013 V
     - 1.2013 V
   * -
     - vce_max_v
     - 0.8915 V
     - 0.8915 V

The other six cells
~~~~~~~~~~~~~~~~~~~

Their own benches were run at typical on the typed schematics (022a5b6) and on the drawn ones
(07039c0), each time after ``make netlists``::

    tools/blocksim benches/blocks/BENCH.sp typical
    signoff sim signoff/baitrim.toml startup --corner typical --schematic -j 1
    signoff sim signoff/baitrim.toml supply --corner typical --schematic -j 1

With ``--schematic`` the sign-off rows simulate bgr_core from its schematic as well.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Typed (022a5b6)
     - Drawn (07039c0)
   * - ota_loop
     - pm_deg, ugf_hz, dc_gain_db, pole_ratio
     - 63.5889, 377286, 97.2389, 3.06257
     - 63.5889, 377286, 97.2389, 3.06257
   * - ota_offset
     - vos_mv
     - -0.000806327
     - -0.000806328
   * - ota_offset
     - idd_ua, vos_0v6_mv, iptat_v
     - 53.2301, 0.00605506, 2.17929
     - 53.2301, 0.00605506, 2.17929
   * - ota_start
     - settle_us, overshoot_pct
     - 13.356, 6.31069
     - 13.356, 6.31069
   * - ota_sink
     - pm_deg
     - 63.8714
     - 63.8714
   * - ls_switch
     - ls_rise_ns, ls_fall_ns, ls_rise_80_ns, ls_fall_80_ns
     - 5.70149, 0.705275, 6.98953, 1.59562
     - 5.70149, 0.705275, 6.98953, 1.59562
   * - ls_switch
     - ls_idda_high_na, ls_idda_low_na, ls_iddd_low_na
     - 0.000778585, 0.000778574, 0.026597
     - 0.000778576, 0.000778586, 0.026597
   * - vddd_detect
     - release_v, reassert_v, hysteresis_mv
     - 0.7601921, 0.6943122, 65.8799
     - 0.7603153, 0.6946633, 65.652
   * - vddd_detect
     - idd_good_na, idd_off_na
     - 596.994, 0.00147574
     - 596.994, 0.00147574
   * - top_noise
     - vn_uv
     - 45.4799
     - 45.4799
   * - signoff sim startup
     - startup (us), startup_error (%)
     - 10.42, 0.1102
     - 10.42, 0.1102
   * - signoff sim supply
     - supply_current (uA)
     - 90.0896
     - 90.0896

The small shifts in vddd_detect (0.23 mV of hysteresis) and in the leakage figures come from
the order of the instance lines, which sets the order of ngspice's matrix and so the time steps
of a transient. The drawn bgr_vddd_detect netlist with its lines put back into the old order
gives the old figures exactly (hysteresis 65.8799 mV, release 0.7601921 V).

Planted fault
-------------

``tests/faults/divider_short.patch`` draws the lower string of the base divider as
``RDB[0:49]`` in place of ``RDB[0:59]``, and its entry in ``signoff/baitrim.toml`` rebuilds
with ``make netlists``. Applied with ``patch -p1`` to a copy of revision af0808e, it moves
the function row from 0.110 % to 2.783 % (vref_1v2 1.2334 V against 1.2013 V), which misses
the 1 % limit of function_typical (``signoff sim signoff/baitrim.toml function --corner
typical --schematic`` in the copy).
