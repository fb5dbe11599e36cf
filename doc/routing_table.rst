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
     - 98.9
     - 22.3
     - 76.6
     - 1.98
   * - x
     - 30.0
     - 40.2
     - 4.7
     - 35.5
     - 1.34
   * - xc
     - 20.0
     - 28.2
     - 3.6
     - 24.6
     - 1.41
   * - vgn
     - 20.0
     - 56.4
     - 8.3
     - 48.2
     - 2.82
   * - vgp
     - 20.0
     - 33.5
     - 9.7
     - 23.8
     - 1.67
   * - OUT
     - 90.0
     - 125.8
     - 69.1
     - 56.6
     - 1.40
   * - tail
     - 60.0
     - 78.6
     - 1.5
     - 77.1
     - 1.31
