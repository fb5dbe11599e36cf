.. Written by python3 -m rapt.cli net-caps --estimate-table NETLIST --out doc/routing_table.rst, not to be edited by hand

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - To VSS (fF)
     - To other nets (fF)
     - Extracted / estimate
   * - a
     - 50.0
     - 47.8
     - 9.4
     - 38.4
     - 0.96
   * - b
     - 50.0
     - 26.8
     - 7.3
     - 19.5
     - 0.54
   * - f1
     - 40.0
     - 49.3
     - 14.6
     - 34.6
     - 1.23
   * - f2
     - 50.0
     - 98.8
     - 22.3
     - 76.6
     - 1.98
   * - x
     - 30.0
     - 40.0
     - 4.2
     - 35.8
     - 1.33
   * - xc
     - 20.0
     - 28.3
     - 3.3
     - 25.0
     - 1.42
   * - vgn
     - 20.0
     - 56.4
     - 8.2
     - 48.2
     - 2.82
   * - vgp
     - 20.0
     - 33.5
     - 9.6
     - 23.9
     - 1.68
   * - OUT
     - 90.0
     - 125.7
     - 68.9
     - 56.8
     - 1.40
   * - tail
     - 60.0
     - 77.5
     - 1.5
     - 76.0
     - 1.29
