# Cold start from reset with the spread off and every register at its reset value.
cycles = 2200
