// Ring oscillator: frequency against vctrl for each band, from the corner's measured curves

package vco_model;
    import loop_params::*;

    real scale = 1.0;

    // Outside the measured points the band holds its end frequency, so that it ends where the
    // control window does and a loop pushed past it loses lock.
    function automatic real frequency(int band, real vctrl);
        real v;
        v = vctrl;
        if (v < osc_vctrl[band][0]) v = osc_vctrl[band][0];
        if (v > osc_vctrl[band][osc_points[band]-1]) v = osc_vctrl[band][osc_points[band]-1];
        return scale * interpolate(v, osc_vctrl[band], osc_freq[band], osc_points[band]);
    endfunction

endpackage
