Leaf schematics
===============

The leaf cells are drawn in xschem, and each ``xschem/CELL.sch`` is the source of its cell.
``make netlists`` writes ``build/xschem/CELL.spice`` from it, and every bench and sign-off run
reads that netlist. The symbol ``xschem/CELL.sym`` fixes the order of the ``.subckt`` ports.
``spice/baitrim.spice`` and the benches connect the cells by position, so a symbol pin is never
reordered without changing every instance as well.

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

Equivalence with the typed schematics
-------------------------------------

The drawn schematics replace schematics that were typed out from SPICE sources. We compared
each new netlist with the one that ``make netlists`` wrote at revision 022a5b6, using netgen
with the kit's setup on the netlists of revision 07039c0::

    netgen -batch lvs "build/xschem/CELL.spice CELL" "OLD/CELL.spice CELL" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.out

Here ``OLD`` holds the netlists of 022a5b6. netgen exits 0 even when the circuits differ, so
the verdict was read from ``CELL.out``. A pass needs the line ``Netlists match uniquely.``
without "with property errors", and ``Final result: Circuits match uniquely.``

The kit's setup drops ``ng``, ``as``, ``ad``, ``ps`` and ``pd`` before it compares properties,
and it merges series resistors and parallel capacitors (bgr_range goes from 41 devices to 11,
bgr_ota from 37 to 32). We therefore also compared the instance lines themselves::

    diff <(grep '^[XC]' build/xschem/CELL.spice | sed 's/\[\([0-9]*\)\]/\1/g' | sort) \
         <(grep '^[XC]' OLD/CELL.spice | sort)

Every line is equal, parameters included, except for the names of four nets that join only
two devices and so carry no label in the drawing. xschem names them net1 and net2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - netgen
     - Instance lines
   * - bgr_startup
     - 5
     - match, no property errors
     - equal
   * - bgr_range
     - 41
     - match, no property errors
     - equal
   * - bgr_ota
     - 37
     - match, no property errors
     - equal but for P1 and P2 (load to cascode)
   * - bgr_bias
     - 14
     - match, no property errors
     - equal
   * - bgr_ls
     - 11
     - match, no property errors
     - equal
   * - bgr_vddd_detect
     - 18
     - match, no property errors
     - equal but for HYS and POR_P

The device count is the number of instances in the netlist, with the wire loads included.

Benches before and after
------------------------

The same benches were run at typical on the typed schematics (022a5b6) and on the drawn ones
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
