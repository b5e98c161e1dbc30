// Charge pump: measured source and sink currents against v(pump) for every updn code

package pump_model;
    import loop_params::*;

    int sample = 0;

    // A slice of a three-dimensional table passed by reference reads wrongly in Verilator 5, so the
    // interpolation is written out here.
    // Past the table's ends a current holds its end value, and it stops at the rail it
    // flows from.
    function automatic real table_current(real v, int code, bit up);
        int  low, last;
        real x0, x1, y0, y1;
        if (up ? v >= vdd : v <= 0.0) return 0.0;
        last = pump_points[sample][code] - 1;
        if (v < pump_v[sample][code][0]) v = pump_v[sample][code][0];
        if (v > pump_v[sample][code][last]) v = pump_v[sample][code][last];
        low = 0;
        while (low < pump_points[sample][code] - 2 && v > pump_v[sample][code][low+1]) low++;
        x0 = pump_v[sample][code][low];
        x1 = pump_v[sample][code][low+1];
        y0 = up ? pump_up[sample][code][low] : pump_down[sample][code][low];
        y1 = up ? pump_up[sample][code][low+1] : pump_down[sample][code][low+1];
        return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
    endfunction

    function automatic real up_current(real v, int code);
        return table_current(v, code, 1'b1);
    endfunction

    function automatic real down_current(real v, int code);
        return table_current(v, code, 1'b0);
    endfunction

    // pick a mismatch sample, whose table must cover every code
    function automatic void select(int chosen);
        for (int code = 0; code < CODES; code++)
            if (pump_points[chosen][code] < 2) $fatal(1, "pump sample %0d has no table for code %0d", chosen, code);
        sample = chosen;
    endfunction

endpackage
