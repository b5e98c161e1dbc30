// Block parameters at one corner, read from the characterization's text file

package loop_params;

    localparam int BANDS = 8;
    localparam int CODES = 32;
    localparam int ARRAY_CODES = 64;
    localparam int SAMPLES = 11;
    localparam int POINTS = 64;

    // oscillator
    real osc_vctrl [BANDS][POINTS];
    real osc_freq [BANDS][POINTS];
    int  osc_points [BANDS];

    // pump, sample 0 is the nominal device set
    real pump_v [SAMPLES][CODES][POINTS];
    real pump_up [SAMPLES][CODES][POINTS];
    real pump_down [SAMPLES][CODES][POINTS];
    int  pump_points [SAMPLES][CODES];

    // DAD
    real dad_array [4][ARRAY_CODES];
    bit  dad_seen [4][ARRAY_CODES];
    real dad_offset;
    real dad_gain [CODES];
    bit  dad_gain_seen [CODES];

    // residual charge against q
    real qres_q [POINTS];
    real qres_charge [POINTS];
    int  qres_points;

    // internal nodes behind the DAD's pump switches, and the window edges' own charge
    real window_cap, window_charge_open, window_charge_close;

    // comparator, filter and timing
    real cmp_offset, cmp_step;
    real cs, r1, c1, c2, r3, c3, share_ron;
    real hold_ron_filt, hold_ron_zero, hold_ron_vctrl;
    real vmid, share_delay, pfd_reset_delay, divider_delay, fref, vdd;

    function automatic void fail(string path, int line, string what);
        $fatal(1, "%s:%0d: %s", path, line, what);
    endfunction

    localparam real MISSING = -1.0e301;

    function automatic bit present(real value);
        return value > -1.0e300 && value < 1.0e300;
    endfunction

    function automatic void clear();
        foreach (osc_points[band]) osc_points[band] = 0;
        foreach (pump_points[sample, code]) pump_points[sample][code] = 0;
        foreach (dad_seen[array, code]) dad_seen[array][code] = 1'b0;
        foreach (dad_gain_seen[code]) dad_gain_seen[code] = 1'b0;
        qres_points = 0;
        cmp_offset = MISSING;
        cmp_step = MISSING;
        cs = MISSING;
        r1 = MISSING;
        c1 = MISSING;
        c2 = MISSING;
        r3 = MISSING;
        c3 = MISSING;
        share_ron = MISSING;
        hold_ron_filt = MISSING;
        hold_ron_zero = MISSING;
        hold_ron_vctrl = MISSING;
        vmid = MISSING;
        share_delay = MISSING;
        pfd_reset_delay = MISSING;
        divider_delay = MISSING;
        dad_offset = MISSING;
        window_cap = MISSING;
        window_charge_open = MISSING;
        window_charge_close = MISSING;
        vdd = MISSING;
        fref = 50.0e6;
    endfunction

    // whitespace-separated words of a line, up to a comment
    function automatic void split(string text, ref string words [$]);
        string word;
        byte   c;
        words.delete();
        word = "";
        for (int i = 0; i < text.len(); i++) begin
            c = text.getc(i);
            if (c == "#") break;
            if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(c)};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    function automatic real number(string path, int line, string word);
        real value;
        byte c;
        c = word.getc(0);
        if (!((c >= "0" && c <= "9") || c == "-" || c == "+" || c == ".") || $sscanf(word, "%f", value) != 1)
            fail(path, line, {"not a number: ", word});
        return value;
    endfunction

    function automatic int whole(string path, int line, string word);
        real value;
        value = number(path, line, word);
        if (value != $rtoi(value)) fail(path, line, {"not a whole number: ", word});
        return $rtoi(value);
    endfunction

    function automatic void fields(string path, int line, ref string words [$], input int count, input string form);
        if (words.size() != count) fail(path, line, {"expected ", form});
    endfunction

    function automatic void add_pump(string path, int line, int sample, int code, real v, real up, real down);
        int n;
        if (sample < 0 || sample >= SAMPLES || code < 0 || code >= CODES) fail(path, line, "pump sample or code out of range");
        n = pump_points[sample][code];
        if (n >= POINTS) fail(path, line, "too many pump points");
        if (n > 0 && v <= pump_v[sample][code][n-1]) fail(path, line, "pump voltages must increase");
        pump_v[sample][code][n] = v;
        pump_up[sample][code][n] = up;
        pump_down[sample][code][n] = down;
        pump_points[sample][code] = n + 1;
    endfunction

    function automatic void load(string path);
        int    fd, line, band, code, index;
        string text, key;
        string words [$];
        real   a, b;

        clear();
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
        line = 0;
        while ($fgets(text, fd) > 0) begin
            line++;
            split(text, words);
            if (words.size() == 0) continue;
            key = words[0];
            case (key)
                // corner names, the noise budget's records and the feed's response, which only the
                // linear loop carries: this oscillator follows vctrl at once
                "corner", "temp", "isf", "ring_noise", "feed_gain", "feed_noise", "pump_noise",
                "pump_on", "dad_noise", "ref_jitter", "divider_jitter", "feed_ac": ;
                "osc": begin
                    fields(path, line, words, 4, "osc BAND VCTRL FREQ");
                    band = whole(path, line, words[1]);
                    a = number(path, line, words[2]);
                    b = number(path, line, words[3]);
                    if (band < 0 || band >= BANDS) fail(path, line, "band out of range");
                    index = osc_points[band];
                    if (index >= POINTS) fail(path, line, "too many osc points");
                    if (index > 0 && a <= osc_vctrl[band][index-1]) fail(path, line, "osc control voltages must increase");
                    if (b <= 0.0) fail(path, line, "osc frequency must be positive");
                    osc_vctrl[band][index] = a;
                    osc_freq[band][index] = b;
                    osc_points[band] = index + 1;
                end
                "pump": begin
                    fields(path, line, words, 5, "pump CODE VPUMP IUP IDN");
                    add_pump(path, line, 0, whole(path, line, words[1]), number(path, line, words[2]),
                             number(path, line, words[3]), number(path, line, words[4]));
                end
                "pump_sample": begin
                    fields(path, line, words, 6, "pump_sample SEED CODE VPUMP IUP IDN");
                    add_pump(path, line, whole(path, line, words[1]), whole(path, line, words[2]),
                             number(path, line, words[3]), number(path, line, words[4]), number(path, line, words[5]));
                end
                "dad": begin
                    fields(path, line, words, 4, "dad ARRAY CODE CURRENT");
                    band = whole(path, line, words[1]);
                    code = whole(path, line, words[2]);
                    if (band < 1 || band > 4 || code < 0 || code >= ARRAY_CODES) fail(path, line, "array or code out of range");
                    dad_array[band-1][code] = number(path, line, words[3]);
                    dad_seen[band-1][code] = 1'b1;
                end
                "dad_gain": begin
                    fields(path, line, words, 3, "dad_gain CODE SCALE");
                    code = whole(path, line, words[1]);
                    if (code < 0 || code >= CODES) fail(path, line, "gain code out of range");
                    dad_gain[code] = number(path, line, words[2]);
                    dad_gain_seen[code] = 1'b1;
                end
                "qres": begin
                    fields(path, line, words, 3, "qres Q CHARGE");
                    a = number(path, line, words[1]);
                    if (qres_points >= POINTS) fail(path, line, "too many qres points");
                    if (qres_points > 0 && a <= qres_q[qres_points-1]) fail(path, line, "qres q must increase");
                    qres_q[qres_points] = a;
                    qres_charge[qres_points] = number(path, line, words[2]);
                    qres_points++;
                end
                "window_charge": begin
                    fields(path, line, words, 3, "window_charge OPEN CLOSE");
                    window_charge_open = number(path, line, words[1]);
                    window_charge_close = number(path, line, words[2]);
                end
                "hold_ron": begin
                    fields(path, line, words, 3, "hold_ron NODE OHM");
                    a = number(path, line, words[2]);
                    case (words[1])
                        "filt":  hold_ron_filt = a;
                        "zero":  hold_ron_zero = a;
                        "vctrl": hold_ron_vctrl = a;
                        default: fail(path, line, {"no hold switch on node ", words[1]});
                    endcase
                end
                default: begin
                    fields(path, line, words, 2, {key, " VALUE"});
                    a = number(path, line, words[1]);
                    case (key)
                        "cmp_offset":      cmp_offset = a;
                        "cmp_step":        cmp_step = a;
                        "cs":              cs = a;
                        "r1":              r1 = a;
                        "c1":              c1 = a;
                        "c2":              c2 = a;
                        "r3":              r3 = a;
                        "c3":              c3 = a;
                        "share_ron":       share_ron = a;
                        "vmid":            vmid = a;
                        "share_delay":     share_delay = a;
                        "pfd_reset_delay": pfd_reset_delay = a;
                        "divider_delay":   divider_delay = a;
                        "dad_offset":      dad_offset = a;
                        "window_cap":      window_cap = a;
                        "fref":            fref = a;
                        "vdd":             vdd = a;
                        default:           fail(path, line, {"unknown key ", key});
                    endcase
                end
            endcase
        end
        $fclose(fd);
        check(path);
    endfunction

    function automatic real standing_in(string path, string name, real value, real block_value);
        if (present(value)) return value;
        $display("note %s: %s not given, %g from the block's sizing", path, name, block_value);
        return block_value;
    endfunction

    // every table and value the model needs must be there
    function automatic void check(string path);
        for (int band = 0; band < BANDS; band++)
            if (osc_points[band] < 2) $fatal(1, "%s: band %0d has fewer than two osc points", path, band);
        for (int code = 0; code < CODES; code++)
            if (pump_points[0][code] < 2) $fatal(1, "%s: pump code %0d has fewer than two points", path, code);
        foreach (dad_seen[array, code])
            if (!dad_seen[array][code]) $fatal(1, "%s: dad array %0d code %0d missing", path, array + 1, code);
        if (!present(dad_offset)) $fatal(1, "%s: dad_offset missing", path);
        if (!present(cmp_offset) || !present(cmp_step)) $fatal(1, "%s: cmp_offset or cmp_step missing", path);
        if (!present(cs) || !present(r1) || !present(c1) || !present(c2) || !present(r3) || !present(c3)
            || !present(share_ron)) $fatal(1, "%s: a filter value is missing", path);
        if (cs <= 0 || r1 <= 0 || c1 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0 || share_ron <= 0)
            $fatal(1, "%s: filter values must be positive", path);
        if (!present(vmid) || !present(pfd_reset_delay)) $fatal(1, "%s: vmid or pfd_reset_delay missing", path);

        // The characterization does not measure these yet, so the values sized in the blocks'
        // comments stand in, and the run says so.
        hold_ron_filt = standing_in(path, "hold_ron filt", hold_ron_filt, 2.0e3);
        hold_ron_zero = standing_in(path, "hold_ron zero", hold_ron_zero, 1.0e3);
        hold_ron_vctrl = standing_in(path, "hold_ron vctrl", hold_ron_vctrl, 5.0e3);
        share_delay = standing_in(path, "share_delay", share_delay, 0.2e-9);
        divider_delay = standing_in(path, "divider_delay", divider_delay, 0.2e-9);

        if (!present(window_cap) || !present(window_charge_open))
            $fatal(1, "%s: window_cap and window_charge must both be given", path);
        if (window_cap < 0.0) $fatal(1, "%s: window_cap must not be negative", path);

        for (int code = 0; code < CODES; code++)
            if (!dad_gain_seen[code]) dad_gain[code] = (48.0 + code) / 64.0;
    endfunction

    // linear interpolation, straight extension past either end
    function automatic real interpolate(real x, ref real xs [POINTS], ref real ys [POINTS], input int n);
        int low;
        low = 0;
        while (low < n - 2 && x > xs[low+1]) low++;
        return ys[low] + (ys[low+1] - ys[low]) * (x - xs[low]) / (xs[low+1] - xs[low]);
    endfunction

endpackage
