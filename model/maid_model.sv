// ============================================================================
// maid_model.sv  timed real-number model of the locked divider
// ============================================================================

`timescale 1ps / 1fs

module maid_model #(
    parameter real SETTLE_NS = 10.0,
    parameter real STEP_PS   = 10.0
) (
    input  logic [3:0] code,
    input  logic       en,
    input  logic       div_en,
    output logic       div16,
    output real        f_free,
    input  real        fin,
    input  logic       inj_en,
    output logic       out
);

    localparam real PI = 3.14159265358979323846;

    // Free-running frequency of each code, in Hz, from the transistor sweep
    real table_hz [0:15];
    real f_target;
    int  seed;

    // Law at codes 0 and 15: A, K, phi0, delta, gamma
    bit  have_law = 1'b0;
    real law_a     [0:1];
    real law_k     [0:1];
    real law_phi0  [0:1];
    real law_delta [0:1];
    real law_gamma [0:1];

    // Law at the present code
    real law_f = 0.0;
    real a, k, phi0, delta, gamma;

    // Tank state: theta within the present half period, phi on the circle
    real theta;
    real phi;
    int  toggles;
    real phase_request;
    bit  phase_requested = 1'b0;

    // ------------------------------------------------------------------------
    // Frequency table and law file
    // ------------------------------------------------------------------------

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    task automatic read_law(input string path);
        int    file, got, line_code, first;
        string line, extra;
        real   values [0:4];
        bit    seen [0:1];

        seen[0] = 1'b0;
        seen[1] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "maid_model: cannot open law file %s", path);
        while (!$feof(file)) begin
            line = "";
            got = $fgets(line, file);
            first = 0;
            while (first < line.len() && (line[first] == " " || line[first] == "\t"))
                first++;
            if (got == 0 || first >= line.len() || line[first] == "#" || line[first] == "\n")
                continue;
            got = $sscanf(line, "%d %f %f %f %f %f %s", line_code,
                          values[0], values[1], values[2], values[3], values[4], extra);
            if (got != 6)
                $fatal(1, "maid_model: %s: a data line needs code A K phi0 delta gamma: %s", path, line);
            if (line_code != 0 && line_code != 15)
                $fatal(1, "maid_model: %s: code %0d is not a fitting code", path, line_code);
            for (int i = 0; i < 5; i++)
                if (!finite(values[i]))
                    $fatal(1, "maid_model: %s: code %0d has a value that is not finite", path, line_code);
            if (values[1] >= 1.0 || values[1] <= -1.0 || values[0] <= 0.0)
                $fatal(1, "maid_model: %s: code %0d needs A > 0 and |K| < 1", path, line_code);
            if (seen[line_code / 15])
                $fatal(1, "maid_model: %s: code %0d given twice", path, line_code);
            seen[line_code / 15]      = 1'b1;
            law_a[line_code / 15]     = values[0];
            law_k[line_code / 15]     = values[1];
            law_phi0[line_code / 15]  = values[2];
            law_delta[line_code / 15] = values[3];
            law_gamma[line_code / 15] = values[4];
        end
        $fclose(file);
        if (!seen[0] || !seen[1])
            $fatal(1, "maid_model: %s needs codes 0 and 15", path);
        have_law = 1'b1;
    endtask

    initial begin
        string path;
        int    file, index, got;
        real   value;

        if (!$value$plusargs("freq_table=%s", path))
            $fatal(1, "maid_model: +freq_table=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "maid_model: cannot open %s", path);
        for (index = 0; index < 16; index++) begin
            got = $fscanf(file, "%f\n", value);
            if (got != 1 || !(value > 1.0e9 && value < 4.0e9))
                $fatal(1, "maid_model: line %0d of %s is not a frequency", index + 1, path);
            table_hz[index] = value;
        end
        $fclose(file);

        if ($value$plusargs("law=%s", path))
            read_law(path);
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        f_free   = table_hz[code];
        f_target = f_free;
    end

    // ------------------------------------------------------------------------
    // Tank frequency, settling after a code change
    // ------------------------------------------------------------------------

    always @(code) begin
        f_target = table_hz[code];
        #(SETTLE_NS * 1000.0) f_free = table_hz[code];
    end

    // ------------------------------------------------------------------------
    // Law at the present code
    // ------------------------------------------------------------------------

    function automatic real wrap(input real angle);
        return $atan2($sin(angle), $cos(angle));
    endfunction

    // Linear in tank capacitance: s = (f^-2 - f(0)^-2) / (f(15)^-2 - f(0)^-2),
    // with phi0 taken along the shorter arc.
    task automatic law_at(input real f);
        real s;
        s = (f ** -2 - table_hz[0] ** -2) / (table_hz[15] ** -2 - table_hz[0] ** -2);
        a     = law_a[0] + s * (law_a[1] - law_a[0]);
        k     = law_k[0] + s * (law_k[1] - law_k[0]);
        delta = law_delta[0] + s * (law_delta[1] - law_delta[0]);
        gamma = law_gamma[0] + s * (law_gamma[1] - law_gamma[0]);
        phi0  = wrap(law_phi0[0] + s * wrap(law_phi0[1] - law_phi0[0]));
        law_f = f;
    endtask

    // g(psi) = gamma cos(psi) + A sin(psi) / (1 + K cos(psi)), psi = phi - phi0
    function automatic real g(input real psi);
        return gamma * $cos(psi) + a * $sin(psi) / (1.0 + k * $cos(psi));
    endfunction

    // dphi/dt = 2 pi f0 (x - delta - g(phi - phi0)), with x = (fin/2 - f0) / f0
    // the detuning, f0 the free-running frequency of the code, delta the
    // centre offset, phi in rad and t in s
    function automatic real phi_rate(input real phase, input real f0, input real x);
        return 2.0 * PI * f0 * (x - delta - g(phase - phi0));
    endfunction

    // Phase request from a bench, taken at the next injection step
    task automatic set_phase(input real value);
        phase_request   = value;
        phase_requested = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Output edges and divide-by-16
    // ------------------------------------------------------------------------

    // out toggles where theta crosses a multiple of pi. The chain counts out
    // edges while div_en is high and holds its state while parked.
    task automatic toggle();
        out   = ~out;
        theta = theta - PI;
        if (div_en === 1'b1) begin
            toggles++;
            if (toggles >= 16) begin
                toggles = 0;
                div16   = ~div16;
            end
        end
    endtask

    // Free-running: theta = 2 pi f0 t, phi = pi fin t - theta. Inputs are
    // sampled at each crossing, so injection starts up to half a period late.
    // The wait is rounded to 1 fs and theta keeps the rounding, so the toggle
    // never waits for a crossing that lies below the time resolution.
    task automatic free_half();
        real began, elapsed, f0;
        f0    = f_free;
        began = $realtime;
        #((PI - theta) / (2.0 * PI * f0) * 1.0e12);
        elapsed = ($realtime - began) * 1.0e-12;
        theta   = theta + 2.0 * PI * f0 * elapsed;
        phi     = wrap(phi + (PI * fin - 2.0 * PI * f0) * elapsed);
        toggle();
    endtask

    // Injected: one fixed step of the phase equation by RK4. theta follows
    // from the drive, theta = pi fin t - phi.
    task automatic injected_step();
        real f0, x, h, k1, k2, k3, k4, step_phi, step_theta, began, share;
        f0 = f_free;
        if (f0 != law_f)
            law_at(f0);
        if (phase_requested) begin
            phi             = phase_request;
            phase_requested = 1'b0;
        end
        x  = (fin / 2.0 - f0) / f0;
        h  = STEP_PS * 1.0e-12;
        k1 = phi_rate(phi, f0, x);
        k2 = phi_rate(phi + h / 2.0 * k1, f0, x);
        k3 = phi_rate(phi + h / 2.0 * k2, f0, x);
        k4 = phi_rate(phi + h * k3, f0, x);
        step_phi   = h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
        step_theta = PI * fin * h - step_phi;
        if (!(step_theta > 0.0 && step_theta < PI / 2.0))
            $fatal(1, "maid_model: step of %.3g rad per %.3g ps at fin %.6e Hz, code %0d",
                   step_theta, STEP_PS, fin, code);

        began = $realtime;
        if (theta + step_theta >= PI) begin
            share = (PI - theta) / step_theta;
            #(share * STEP_PS);
            theta = theta + share * step_theta;
            toggle();
            theta = theta + (1.0 - share) * step_theta;
            #(began + STEP_PS - $realtime);
        end else begin
            #(STEP_PS);
            theta = theta + step_theta;
        end
        phi = wrap(phi + step_phi);
    endtask

    // ------------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------------

    initial begin
        out   = 1'b0;
        div16 = 1'b0;
        wait (f_free > 0.0);
        theta   = PI * ($urandom(seed) % 1000) / 1000.0;
        phi     = 2.0 * PI * ($urandom(seed) % 1000) / 1000.0;
        toggles = $urandom(seed) % 16;
        forever begin
            if (en !== 1'b1) begin
                out = 1'b0;
                wait (en === 1'b1);
            end else if (inj_en === 1'b1) begin
                if (!have_law)
                    $fatal(1, "maid_model: injection is on and no +law=FILE was given");
                injected_step();
            end else begin
                free_half();
            end
        end
    end

endmodule
