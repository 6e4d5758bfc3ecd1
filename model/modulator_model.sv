// ===========================================================================
// modulator_model.sv  Real-number model of the delta-sigma modulator
// ===========================================================================

`timescale 1ns/1ps

module modulator_model (
    input  logic       clk,
    input  logic       rst,
    input  logic [4:0] trim,
    input  real        vin,    // differential input, volts
    output logic       d
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------
    localparam real BOLTZMANN   = 1.380649e-23;
    localparam real KELVIN      = 273.15;
    localparam real PI          = 3.14159265358979;
    localparam int  OSR         = 64;
    localparam int  MAX_POINTS  = 256;
    localparam real DECIDE_NS   = 2.0;

    // -----------------------------------------------------------------------
    // Parameters, ideal loop unless a params file says otherwise
    // -----------------------------------------------------------------------
    real cs1           = 2.0e-12;
    real ci1           = 8.0e-12;
    real cg            = 25.6e-15;
    real cs2           = 0.125e-12;
    real ci2           = 0.5e-12;
    real cp1           = 0.0;
    real cu            = 25.0e-15;
    real c1            = 200.0e-15;
    real c2            = 16.0 * (1.0 - 0.25 * 0.0032) * 25.0e-15;
    real vref          = 0.9;
    real temp          = 27.0;
    real ota2_gain     = 0.0;      // 0 is an ideal second OTA
    real offset_mid    = 0.0;
    real trim_slope    = 0.0;
    real tau1          = 0.0;
    real slew1         = 0.0;
    real window        = 235.0e-9;
    real noise_inband  = 0.0;
    real noise_white   = 0.0;
    real unity1        = 0.0;
    real noise_other   = 0.0;
    int  seed          = 1;
    int  noise         = 0;        // 1 draws the noise terms

    // settled curves of ota1 (0) and ota2 (1), input against output
    localparam int OTA1 = 0;
    localparam int OTA2 = 1;
    real curve_in  [0:1][0:MAX_POINTS-1];
    real curve_out [0:1][0:MAX_POINTS-1];
    int  curve_points [0:1] = '{0, 0};
    real curve_zero   [0:1] = '{0.0, 0.0};

    // coefficients and noise per sample
    real a1, a2, g, b1, b2;
    real ctot1;
    real sigma_ktc, sigma_ota, sigma_inband, sigma_other, sigma_total;

    // -----------------------------------------------------------------------
    // Loop state
    // -----------------------------------------------------------------------
    real    x1 = 0.0;      // first integrator output, V differential
    real    x2 = 0.0;      // second integrator output, V differential
    real    e1 = 0.0;      // ota1 differential input
    real    e2 = 0.0;      // ota2 differential input
    real    y  = 0.0;      // summer output seen by the comparator
    real    drawn = 0.0;   // input-referred noise of the last sample, V
    logic   decision = 1'b0;
    logic   sync1 = 1'b1;
    logic   sync2 = 1'b1;
    wire    held = sync2;
    longint unsigned state = 64'h0;

    assign d = decision & ~held;

    // -----------------------------------------------------------------------
    // Params file parsing
    // -----------------------------------------------------------------------
    // The capacitors set the coefficients, so a params file must give them.
    localparam int KEYS     = 23;
    localparam int REQUIRED = 8;

    function automatic string key_name(input int index);
        case (index)
            0:  return "cs1";
            1:  return "ci1";
            2:  return "cg";
            3:  return "cs2";
            4:  return "ci2";
            5:  return "cu";
            6:  return "c1";
            7:  return "c2";
            8:  return "cp1";
            9:  return "vref";
            10: return "temp";
            11: return "ota2_gain";
            12: return "offset_mid";
            13: return "trim_slope";
            14: return "tau1";
            15: return "slew1";
            16: return "window";
            17: return "noise_inband";
            18: return "noise_white";
            19: return "unity1";
            20: return "noise_other";
            21: return "noise";
            22: return "seed";
            default: return "";
        endcase
    endfunction

    function automatic int key_index(input string key);
        for (int index = 0; index < KEYS; index++)
            if (key == key_name(index)) return index;
        return -1;
    endfunction

    function automatic bit is_number(input string text);
        int position = 0;
        int digits = 0;
        int length = text.len();
        if (length == 0) return 0;
        if (text[0] == "+" || text[0] == "-") position++;
        while (position < length && text[position] >= "0" && text[position] <= "9") begin
            position++; digits++;
        end
        if (position < length && text[position] == ".") begin
            position++;
            while (position < length && text[position] >= "0" && text[position] <= "9") begin
                position++; digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < length && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < length && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < length && text[position] >= "0" && text[position] <= "9") begin
                position++; digits++;
            end
            if (digits == 0) return 0;
        end
        return position == length;
    endfunction

    function automatic bit is_integer(input string text);
        int position = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") position++;
        if (position == text.len()) return 0;
        for (; position < text.len(); position++)
            if (text[position] < "0" || text[position] > "9") return 0;
        return 1;
    endfunction

    function automatic real to_real(input string path, input int line, input string text);
        real value;
        if (!is_number(text))
            $fatal(1, "modulator_model: %s line %0d: %s is not a number", path, line, text);
        void'($sscanf(text, "%f", value));
        return value;
    endfunction

    task automatic set_value(input int index, input real value);
        case (index)
            0:  cs1          = value;
            1:  ci1          = value;
            2:  cg           = value;
            3:  cs2          = value;
            4:  ci2          = value;
            5:  cu           = value;
            6:  c1           = value;
            7:  c2           = value;
            8:  cp1          = value;
            9:  vref         = value;
            10: temp         = value;
            11: ota2_gain    = value;
            12: offset_mid   = value;
            13: trim_slope   = value;
            14: tau1         = value;
            15: slew1        = value;
            16: window       = value;
            17: noise_inband = value;
            18: noise_white  = value;
            19: unity1       = value;
            20: noise_other  = value;
        endcase
    endtask

    task automatic read_params(input string path);
        int    file;
        int    line = 0;
        int    count;
        string text, key, first, second, extra;
        int    which;
        bit    given [0:KEYS-1];

        for (int index = 0; index < KEYS; index++) given[index] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "modulator_model: params file %s cannot be opened", path);

        while ($fgets(text, file) != 0) begin
            line++;
            for (int position = 0; position < text.len(); position++)
                if (text[position] == "#") begin
                    text = text.substr(0, position - 1);
                    break;
                end
            key = ""; first = ""; second = ""; extra = "";
            count = $sscanf(text, "%s %s %s %s", key, first, second, extra);
            if (count <= 0) continue;

            if (key == "curve" || key == "curve2") begin
                which = (key == "curve") ? OTA1 : OTA2;
                if (count != 3)
                    $fatal(1, "modulator_model: %s line %0d: %s needs an input and an output voltage",
                           path, line, key);
                if (curve_points[which] == MAX_POINTS)
                    $fatal(1, "modulator_model: %s: more than %0d %s points", path, MAX_POINTS, key);
                curve_in[which][curve_points[which]]  = to_real(path, line, first);
                curve_out[which][curve_points[which]] = to_real(path, line, second);
                curve_points[which]++;
                continue;
            end

            if (count != 2)
                $fatal(1, "modulator_model: %s line %0d: expected a name and one value", path, line);
            if (key_index(key) < 0)
                $fatal(1, "modulator_model: %s line %0d: unknown key %s", path, line, key);
            if (given[key_index(key)])
                $fatal(1, "modulator_model: %s line %0d: %s is given twice", path, line, key);
            given[key_index(key)] = 1'b1;

            // Icarus mishandles case on strings, so the keys go by index.
            if (key == "seed") begin
                if (!is_integer(first))
                    $fatal(1, "modulator_model: %s line %0d: seed %s is not an integer",
                           path, line, first);
                void'($sscanf(first, "%d", seed));
            end else if (key == "noise") begin
                if (first != "0" && first != "1")
                    $fatal(1, "modulator_model: %s line %0d: noise %s must be 0 or 1",
                           path, line, first);
                noise = (first == "1");
            end else begin
                set_value(key_index(key), to_real(path, line, first));
            end
        end
        $fclose(file);

        for (int index = 0; index < REQUIRED; index++)
            if (!given[index])
                $fatal(1, "modulator_model: %s: %s is missing", path, key_name(index));
        if (noise_white > 0.0 && !given[key_index("unity1")])
            $fatal(1, "modulator_model: %s: noise_white needs unity1", path);
        if (!given[key_index("noise")])
            noise = 1;
    endtask

    // -----------------------------------------------------------------------
    // Checks of the values
    // -----------------------------------------------------------------------
    task automatic check_params();
        if (cs1 <= 0.0 || ci1 <= 0.0 || cs2 <= 0.0 || ci2 <= 0.0 || cu <= 0.0 ||
            c1 <= 0.0 || c2 <= 0.0 || cg < 0.0 || cp1 < 0.0)
            $fatal(1, "modulator_model: capacitors must be positive (cg and cp1 may be zero)");
        if (vref <= 0.0)
            $fatal(1, "modulator_model: vref must be positive");
        if (temp < -273.15)
            $fatal(1, "modulator_model: temp %g C is below absolute zero", temp);
        if (ota2_gain != 0.0 && ota2_gain <= 1.0)
            $fatal(1, "modulator_model: ota2_gain %g must exceed 1 (0 is ideal)", ota2_gain);
        if (tau1 < 0.0 || slew1 < 0.0 || window <= 0.0)
            $fatal(1, "modulator_model: tau1 and slew1 must not be negative, window must be positive");
        if (noise_inband < 0.0 || noise_white < 0.0 || unity1 < 0.0 || noise_other < 0.0)
            $fatal(1, "modulator_model: noise figures must not be negative");

        if (curve_points[OTA2] > 0 && ota2_gain != 0.0)
            $fatal(1, "modulator_model: ota2 takes ota2_gain or a curve2, not both");
        for (int which = OTA1; which <= OTA2; which++) begin
            if (curve_points[which] > 0 && curve_points[which] < 5)
                $fatal(1, "modulator_model: the %s has %0d points, at least 5 are needed",
                       curve_name(which), curve_points[which]);
            for (int index = 1; index < curve_points[which]; index++) begin
                if (curve_in[which][index] <= curve_in[which][index-1])
                    $fatal(1, "modulator_model: %s inputs must rise (point %0d: %g after %g)",
                           curve_name(which), index, curve_in[which][index],
                           curve_in[which][index-1]);
                if (curve_out[which][index] <= curve_out[which][index-1])
                    $fatal(1, "modulator_model: the %s is not monotonic (point %0d: %g V after %g V)",
                           curve_name(which), index, curve_out[which][index],
                           curve_out[which][index-1]);
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // OTA curves, inverse with end slopes extrapolated
    // -----------------------------------------------------------------------
    function automatic string curve_name(input int which);
        return (which == OTA1) ? "curve" : "curve2";
    endfunction

    function automatic int segment(input int which, input real output_v);
        int index = 0;
        while (index < curve_points[which] - 2 && output_v > curve_out[which][index+1]) index++;
        return index;
    endfunction

    function automatic real ota_input(input int which, input real output_v);
        int index;
        if (curve_points[which] == 0) return 0.0;
        index = segment(which, output_v);
        return curve_in[which][index] + (output_v - curve_out[which][index]) *
               (curve_in[which][index+1] - curve_in[which][index]) /
               (curve_out[which][index+1] - curve_out[which][index]);
    endfunction

    // ci x + ctot ota_input(x) = charge rises piecewise-linearly in x, so
    // the segment is found first and the balance is then solved exactly.
    function automatic real solve_output(input int which, input real charge,
                                         input real ci, input real ctot);
        real slope;
        int  index = 0;
        if (curve_points[which] == 0) return charge / ci;
        while (index < curve_points[which] - 2 &&
               ci * curve_out[which][index+1] + ctot * ota_input(which, curve_out[which][index+1])
               < charge)
            index++;
        slope = (curve_in[which][index+1] - curve_in[which][index]) /
                (curve_out[which][index+1] - curve_out[which][index]);
        return (charge - ctot * (curve_in[which][index] - slope * curve_out[which][index]))
               / (ci + ctot * slope);
    endfunction

    // -----------------------------------------------------------------------
    // Settling of the first integrator in the transfer window
    // -----------------------------------------------------------------------
    function automatic real settled(input real start, input real target);
        real step, size, slewing, error;
        step = target - start;
        size = (step < 0.0) ? -step : step;
        if (tau1 == 0.0 && slew1 == 0.0) return target;

        if (tau1 == 0.0) begin
            error = size - slew1 * window;
        end else if (slew1 == 0.0 || size <= slew1 * tau1) begin
            error = size * $exp(-window / tau1);
        end else begin
            slewing = (size - slew1 * tau1) / slew1;
            if (slewing >= window) error = size - slew1 * window;
            else                   error = slew1 * tau1 * $exp(-(window - slewing) / tau1);
        end
        if (error <= 0.0) return target;
        return (step < 0.0) ? target + error : target - error;
    endfunction

    // -----------------------------------------------------------------------
    // Seeded Gaussian (xorshift64*, Box-Muller)
    // -----------------------------------------------------------------------
    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real first = uniform();
        real second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    function automatic real offset_at(input logic [4:0] code);
        return offset_mid + trim_slope * (real'(code) - 15.5);
    endfunction

    // -----------------------------------------------------------------------
    // Start
    // -----------------------------------------------------------------------
    initial begin
        string path;
        real   kelvin;

        if ($value$plusargs("model_params=%s", path)) begin
            read_params(path);
            $display("modulator_model: params from %s", path);
        end else begin
            $display("modulator_model: no +model_params, ideal loop");
        end
        check_params();

        a1 = cs1 / ci1;
        a2 = cs2 / ci2;
        g  = cg / ci1;
        b1 = c1 / cu;
        b2 = c2 / cu;
        ctot1 = cs1 + cg + ci1 + cp1;

        // The curves carry gain only. Their own zero-output inputs are removed
        // because the offset enters through offset_mid and trim_slope.
        for (int which = OTA1; which <= OTA2; which++)
            if (curve_points[which] > 0) begin
                curve_zero[which] = ota_input(which, 0.0);
                for (int index = 0; index < curve_points[which]; index++)
                    curve_in[which][index] -= curve_zero[which];
            end

        // noise per sample, input-referred
        // The OTA noise is sampled by Cs1 and Cg as ph2 ends, and Ci1 and cp1
        // return their share in ph1, so the node noise reaches the input
        // scaled by (cs1 + cg) / cs1:
        //   variance = noise_white * (pi/2) * unity1 * ((cs1 + cg) / cs1)^2
        kelvin       = temp + KELVIN;
        sigma_ktc    = $sqrt(4.0 * BOLTZMANN * kelvin / cs1);
        sigma_ota    = $sqrt(noise_white * (PI / 2.0) * unity1) * (cs1 + cg) / cs1;
        sigma_inband = noise_inband * $sqrt(OSR);
        sigma_other  = noise_other * $sqrt(OSR);
        sigma_total  = $sqrt(sigma_ktc**2 + sigma_ota**2 + sigma_inband**2 + sigma_other**2);
        state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        if (state == 0) state = 64'h9E3779B97F4A7C15;

        // parameters used
        $display("model cs1          %g", cs1);
        $display("model ci1          %g", ci1);
        $display("model cg           %g", cg);
        $display("model cs2          %g", cs2);
        $display("model ci2          %g", ci2);
        $display("model cp1          %g", cp1);
        $display("model cu           %g", cu);
        $display("model c1           %g", c1);
        $display("model c2           %g", c2);
        $display("model vref         %g", vref);
        $display("model temp         %g", temp);
        if (ota2_gain == 0.0) $display("model ota2_gain    ideal");
        else                  $display("model ota2_gain    %g", ota2_gain);
        $display("model offset_mid   %g", offset_mid);
        $display("model trim_slope   %g", trim_slope);
        $display("model tau1         %g", tau1);
        $display("model slew1        %g", slew1);
        $display("model window       %g", window);
        $display("model noise_inband %g", noise_inband);
        $display("model noise_white  %g", noise_white);
        $display("model unity1       %g", unity1);
        $display("model noise_other  %g", noise_other);
        $display("model noise        %0d", noise);
        $display("model seed         %0d", seed);
        $display("model a1           %g", a1);
        $display("model a2           %g", a2);
        $display("model g            %g", g);
        $display("model b1           %g", b1);
        $display("model b2           %g", b2);
        if (curve_points[OTA1] == 0)
            $display("model curve        ideal ota1");
        if (curve_points[OTA2] == 0 && ota2_gain == 0.0)
            $display("model curve2       ideal ota2");
        for (int which = OTA1; which <= OTA2; which++)
            if (curve_points[which] > 0) begin
                $display("model %-12s %0d points, zero-output input %g V removed",
                         curve_name(which), curve_points[which], curve_zero[which]);
                for (int index = 0; index < curve_points[which]; index++)
                    $display("model %-12s %g %g", curve_name(which), curve_in[which][index],
                             curve_out[which][index]);
            end
        if (noise)
            $display("model noise        estimate from .noise and from the capacitors, rms in band:");
        else
            $display("model noise        none drawn, terms in band would be:");
        $display("model noise ktc    %g V", sigma_ktc / $sqrt(OSR));
        $display("model noise ota1   %g V", sigma_ota / $sqrt(OSR));
        $display("model noise inband %g V", sigma_inband / $sqrt(OSR));
        $display("model noise other  %g V", sigma_other / $sqrt(OSR));
        $display("model noise total  %g V", sigma_total / $sqrt(OSR));
    end

    // -----------------------------------------------------------------------
    // Reset and its synchronizer
    // -----------------------------------------------------------------------
    always @(posedge clk or posedge rst)
        if (rst) {sync2, sync1} <= 2'b11;
        else     {sync2, sync1} <= {sync1, 1'b0};

    always @(posedge rst) begin
        x1 = 0.0;
        x2 = 0.0;
        e1 = 0.0;
        e2 = 0.0;
        decision = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Decision as CLK falls, then the ph2 charge transfer
    // -----------------------------------------------------------------------
    always @(negedge clk) begin
        real u, sampled, charge, target, x1_next, x2_next;

        if (held) begin
            x1 = 0.0;
            x2 = 0.0;
            e1 = 0.0;
            e2 = 0.0;
            decision <= #(DECIDE_NS) 1'b0;
        end else begin
            if ($isunknown(trim))
                $fatal(1, "modulator_model: trim is %b, a static code is needed", trim);
            if (vin != vin)
                $fatal(1, "modulator_model: vin is not a number at %t", $realtime);

            // comparator
            u = vin;
            y = u + b1 * x1 + b2 * x2;
            decision <= #(DECIDE_NS) (y >= 0.0);

            // first integrator, summing-node charge balance
            drawn   = noise ? sigma_total * gaussian() : 0.0;
            sampled = u + offset_at(trim) + drawn;
            charge  = ci1 * x1 + cs1 * (sampled - (y >= 0.0 ? vref : -vref)) - cg * x2
                    + (ci1 + cp1) * e1;
            target  = solve_output(OTA1, charge, ci1, ctot1);
            x1_next = settled(x1, target);

            // second integrator, the same balance on its summing node
            if (curve_points[OTA2] > 0)
                x2_next = solve_output(OTA2, ci2 * x2 + cs2 * x1 + ci2 * e2, ci2, cs2 + ci2);
            else if (ota2_gain == 0.0)
                x2_next = x2 + a2 * x1;
            else
                x2_next = (ci2 * x2 * (1.0 + 1.0 / ota2_gain) + cs2 * x1)
                        / (ci2 + (cs2 + ci2) / ota2_gain);

            // The residual settling error stays on x1. Its further settling
            // with Ci1 alone in ph1 is left out.
            x1 = x1_next;
            x2 = x2_next;
            e1 = ota_input(OTA1, x1);
            e2 = ota_input(OTA2, x2);
        end
    end

endmodule
