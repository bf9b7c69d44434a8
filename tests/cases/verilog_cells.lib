/* Three cells for the Verilog model tests. Every table's middle entry
   is a distinct number, and the entries grow along both axes. */
library (ogee_test_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.4");
    index_2 ("0.01, 0.1, 0.4");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.4");
  }
  cell (og_mux2_2) {
    area : 8.1648;
    leakage_power () {
      value : 101.5;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 98.25;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0891, 0.0901, 0.0911, 0.0921, 0.0931", \
            "0.0991, 0.1001, 0.1011, 0.1021, 0.1031", \
            "0.1091, 0.1101, 0.1111, 0.1121, 0.1131", \
            "0.1191, 0.1201, 0.1211, 0.1221, 0.1231", \
            "0.1291, 0.1301, 0.1311, 0.1321, 0.1331" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0992, 0.1002, 0.1012, 0.1022, 0.1032", \
            "0.1092, 0.1102, 0.1112, 0.1122, 0.1132", \
            "0.1192, 0.1202, 0.1212, 0.1222, 0.1232", \
            "0.1292, 0.1302, 0.1312, 0.1322, 0.1332", \
            "0.1392, 0.1402, 0.1412, 0.1422, 0.1432" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.1194, 0.1204, 0.1214, 0.1224, 0.1234", \
            "0.1294, 0.1304, 0.1314, 0.1324, 0.1334", \
            "0.1394, 0.1404, 0.1414, 0.1424, 0.1434", \
            "0.1494, 0.1504, 0.1514, 0.1524, 0.1534", \
            "0.1594, 0.1604, 0.1614, 0.1624, 0.1634" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1093, 0.1103, 0.1113, 0.1123, 0.1133", \
            "0.1193, 0.1203, 0.1213, 0.1223, 0.1233", \
            "0.1293, 0.1303, 0.1313, 0.1323, 0.1333", \
            "0.1393, 0.1403, 0.1413, 0.1423, 0.1433", \
            "0.1493, 0.1503, 0.1513, 0.1523, 0.1533" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A0 * A1)";
        cell_rise (delay_5x5) {
          values ( \
            "0.1295, 0.1305, 0.1315, 0.1325, 0.1335", \
            "0.1395, 0.1405, 0.1415, 0.1425, 0.1435", \
            "0.1495, 0.1505, 0.1515, 0.1525, 0.1535", \
            "0.1595, 0.1605, 0.1615, 0.1625, 0.1635", \
            "0.1695, 0.1705, 0.1715, 0.1725, 0.1735" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1396, 0.1406, 0.1416, 0.1426, 0.1436", \
            "0.1496, 0.1506, 0.1516, 0.1526, 0.1536", \
            "0.1596, 0.1606, 0.1616, 0.1626, 0.1636", \
            "0.1696, 0.1706, 0.1716, 0.1726, 0.1736", \
            "0.1796, 0.1806, 0.1816, 0.1826, 0.1836" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A0 * !A1)";
        cell_rise (delay_5x5) {
          values ( \
            "0.1598, 0.1608, 0.1618, 0.1628, 0.1638", \
            "0.1698, 0.1708, 0.1718, 0.1728, 0.1738", \
            "0.1798, 0.1808, 0.1818, 0.1828, 0.1838", \
            "0.1898, 0.1908, 0.1918, 0.1928, 0.1938", \
            "0.1998, 0.2008, 0.2018, 0.2028, 0.2038" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1497, 0.1507, 0.1517, 0.1527, 0.1537", \
            "0.1597, 0.1607, 0.1617, 0.1627, 0.1637", \
            "0.1697, 0.1707, 0.1717, 0.1727, 0.1737", \
            "0.1797, 0.1807, 0.1817, 0.1827, 0.1837", \
            "0.1897, 0.1907, 0.1917, 0.1927, 0.1937" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.1779, 0.1789, 0.1799, 0.1809, 0.1819", \
            "0.1879, 0.1889, 0.1899, 0.1909, 0.1919", \
            "0.1979, 0.1989, 0.1999, 0.2009, 0.2019", \
            "0.2079, 0.2089, 0.2099, 0.2109, 0.2119", \
            "0.2179, 0.2189, 0.2199, 0.2209, 0.2219" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1668, 0.1678, 0.1688, 0.1698, 0.1708", \
            "0.1768, 0.1778, 0.1788, 0.1798, 0.1808", \
            "0.1868, 0.1878, 0.1888, 0.1898, 0.1908", \
            "0.1968, 0.1978, 0.1988, 0.1998, 0.2008", \
            "0.2068, 0.2078, 0.2088, 0.2098, 0.2108" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 0.4;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0022;
      max_transition : 0.4;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0031;
      max_transition : 0.4;
    }
  }
  cell (og_tbuf_4) {
    area : 9.072;
    leakage_power () {
      value : 120.0;
      when : "A&!TE_B";
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0042;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.1800, 0.1810, 0.1820, 0.1830, 0.1840", \
            "0.1900, 0.1910, 0.1920, 0.1930, 0.1940", \
            "0.2000, 0.2010, 0.2020, 0.2030, 0.2040", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1699, 0.1709, 0.1719, 0.1729, 0.1739", \
            "0.1799, 0.1809, 0.1819, 0.1829, 0.1839", \
            "0.1899, 0.1909, 0.1919, 0.1929, 0.1939", \
            "0.1999, 0.2009, 0.2019, 0.2029, 0.2039", \
            "0.2099, 0.2109, 0.2119, 0.2129, 0.2139" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_5x5) {
          values ( \
            "0.1901, 0.1911, 0.1921, 0.1931, 0.1941", \
            "0.2001, 0.2011, 0.2021, 0.2031, 0.2041", \
            "0.2101, 0.2111, 0.2121, 0.2131, 0.2141", \
            "0.2201, 0.2211, 0.2221, 0.2231, 0.2241", \
            "0.2301, 0.2311, 0.2321, 0.2331, 0.2341" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.2103, 0.2113, 0.2123, 0.2133, 0.2143", \
            "0.2203, 0.2213, 0.2223, 0.2233, 0.2243", \
            "0.2303, 0.2313, 0.2323, 0.2333, 0.2343", \
            "0.2403, 0.2413, 0.2423, 0.2433, 0.2443", \
            "0.2503, 0.2513, 0.2523, 0.2533, 0.2543" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_5x5) {
          values ( \
            "0.0285, 0.0295, 0.0305, 0.0315, 0.0325", \
            "0.0385, 0.0395, 0.0405, 0.0415, 0.0425", \
            "0.0485, 0.0495, 0.0505, 0.0515, 0.0525", \
            "0.0585, 0.0595, 0.0605, 0.0615, 0.0625", \
            "0.0685, 0.0695, 0.0705, 0.0715, 0.0725" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0386, 0.0396, 0.0406, 0.0416, 0.0426", \
            "0.0486, 0.0496, 0.0506, 0.0516, 0.0526", \
            "0.0586, 0.0596, 0.0606, 0.0616, 0.0626", \
            "0.0686, 0.0696, 0.0706, 0.0716, 0.0726", \
            "0.0786, 0.0796, 0.0806, 0.0816, 0.0826" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
      max_transition : 0.4;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0048;
      max_transition : 0.4;
    }
  }
  cell (og_tspc_dff_2) {
    area : 17.2368;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.2305, 0.2315, 0.2325, 0.2335, 0.2345", \
            "0.2405, 0.2415, 0.2425, 0.2435, 0.2445", \
            "0.2505, 0.2515, 0.2525, 0.2535, 0.2545", \
            "0.2605, 0.2615, 0.2625, 0.2635, 0.2645", \
            "0.2705, 0.2715, 0.2725, 0.2735, 0.2745" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0680, 0.0690, 0.0700, 0.0710, 0.0720" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.2204, 0.2214, 0.2224, 0.2234, 0.2244", \
            "0.2304, 0.2314, 0.2324, 0.2334, 0.2344", \
            "0.2404, 0.2414, 0.2424, 0.2434, 0.2444", \
            "0.2504, 0.2514, 0.2524, 0.2534, 0.2544", \
            "0.2604, 0.2614, 0.2624, 0.2634, 0.2644" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0180, 0.0190, 0.0200, 0.0210, 0.0220", \
            "0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0580, 0.0590, 0.0600, 0.0610, 0.0620" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0018;
      max_transition : 0.4;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.0607, 0.0707, 0.0807");
        }
        fall_constraint (width_3) {
          values ("0.0708, 0.0808, 0.0908");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0012;
      max_transition : 0.4;
      nextstate_type : data;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0294, 0.0304, 0.0314", \
            "0.0394, 0.0404, 0.0414", \
            "0.0494, 0.0504, 0.0514" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0193, 0.0203, 0.0213", \
            "0.0293, 0.0303, 0.0313", \
            "0.0393, 0.0403, 0.0413" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0312, -0.0302, -0.0292", \
            "-0.0212, -0.0202, -0.0192", \
            "-0.0112, -0.0102, -0.0092" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.0211, -0.0201, -0.0191", \
            "-0.0111, -0.0101, -0.0091", \
            "-0.0011, -0.0001, 0.0009" \
          );
        }
      }
    }
  }
}
