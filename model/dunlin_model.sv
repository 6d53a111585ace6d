// Real-number model of one Dunlin channel, built from the parameters of its blocks.
`timescale 1ns / 1ps

module dunlin_model (
    input  logic       RST,
    input  logic       PD,
    input  logic [2:0] PLATE,
    input  logic [2:0] TRIM,
    input  real        TESTH,
    input  real        TESTL,
    input  real        IDET,      // detector current out of IN, A (electrons arriving)
    output real        OUT
);

    localparam real STEP = 1.0e-9;  // integration step, s, one time unit
    localparam real PI = 3.14159265358979;

    // Plates fall with an edge of about 5 ns, as the drivers in the test array
    localparam real PLATE_TAU = 1.7e-9;

    // Flicker noise as a bank of first-order processes, two a decade from 300 Hz to 30 MHz.
    // A bank of equal variances spaced by r in frequency has S(f) = 4 var / (2 pi f) x (pi/2) / ln(r),
    // so var = K ln(r) / pi for S(f) = K / f.
    localparam int  FLICKER_POLES = 11;
    localparam real FLICKER_LOWEST = 300.0;
    localparam real FLICKER_RATIO = 3.16227766;  // 10 ** (1/2)

    // PARAMETERS
    real cf, cfb, cz, c1, cp, cin;               // F, with cfb the stray from IN to VZ
    real cmid, cvg;                              // MID and VG to ground, F
    real rz [8];                                 // Rz at each trim code, Ohm
    real r1, rp, rs1, rs2;                       // R1, Rp and their reset shunts, Ohm
    real ctest [3];                              // test capacitance of each plate bit, F
    real a1, fp1, a2, fp2;                       // open-loop gain and pole of each stage
    real hold_coupling;                          // share of a move at IN that reaches the VREF1 hold
    real vz_low, vz_high;                        // linear VZ about its rest level, V
    real out_rest, out_low, out_high;            // OUT, V
    real idle_current;                           // into IN while integrating, A
    real noise_parallel, noise_series, noise_flicker;  // at IN and the first stage's input: A2/Hz, V2/Hz, V2 (S = K / f)
    real noise_rz, noise_deboost;                // across Rz, A2/Hz, and at the de-boost input, V2/Hz
    real rz_rp_sigma;                            // relative spread of Rz/Rp between dies
    real rz_scale;                               // this die's draw of Rz/Rp
    real wake_tau;                               // time constant of the bias's return after PD falls, s
    real out_pd;                                 // OUT in power-down, V

    // STATE
    real v_in, v_mid, v_z, v_g, v_out;           // about the rest levels, V
    real v_plate [3];
    real flicker [FLICKER_POLES];
    real flicker_decay [FLICKER_POLES], flicker_drive [FLICKER_POLES];
    real series_drive, parallel_drive, rz_drive, deboost_drive;
    real e_series, i_parallel, i_rz, e_deboost;
    real bias;                                   // share of the working bias current
    logic noise_on;

    // PARAMETER FILE
    // One "name value" line for each parameter. An unknown, repeated or missing name stops the run.
    localparam int PARAMETERS = 42;
    real given [PARAMETERS];
    bit  seen [PARAMETERS];

    function automatic string parameter_name(int index);
        case (index)
            0: return "cf";
            1: return "cfb";
            2: return "cz";
            3: return "c1";
            4: return "cp";
            5: return "cin";
            6: return "cmid";
            7: return "cvg";
            8: return "rz0";
            9: return "rz1";
            10: return "rz2";
            11: return "rz3";
            12: return "rz4";
            13: return "rz5";
            14: return "rz6";
            15: return "rz7";
            16: return "r1";
            17: return "rp";
            18: return "rs1";
            19: return "rs2";
            20: return "ctest0";
            21: return "ctest1";
            22: return "ctest2";
            23: return "a1";
            24: return "fp1";
            25: return "hold_coupling";
            26: return "a2";
            27: return "fp2";
            28: return "vz_low";
            29: return "vz_high";
            30: return "out_rest";
            31: return "out_low";
            32: return "out_high";
            33: return "idle_current";
            34: return "noise_parallel";
            35: return "noise_series";
            36: return "noise_flicker";
            37: return "noise_rz";
            38: return "noise_deboost";
            39: return "rz_rp_sigma";
            40: return "wake_tau";
            41: return "out_pd";
            default: return "";
        endcase
    endfunction

    function automatic int parameter_index(string name);
        for (int index = 0; index < PARAMETERS; index++)
            if (parameter_name(index) == name) return index;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return given[parameter_index(name)];
    endfunction

    task automatic load(string path);
        int fd, count, index;
        string name;
        real value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "dunlin_model: cannot open the parameter file '%s'", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "dunlin_model: garbled line in '%s' after '%s'", path, name);
            index = parameter_index(name);
            if (index < 0) $fatal(1, "dunlin_model: unknown parameter '%s' in '%s'", name, path);
            if (seen[index]) $fatal(1, "dunlin_model: '%s' given twice in '%s'", name, path);
            given[index] = value;
            seen[index] = 1;
        end
        $fclose(fd);
        for (index = 0; index < PARAMETERS; index++)
            if (!seen[index]) $fatal(1, "dunlin_model: '%s' is missing from '%s'", parameter_name(index), path);

        cf = value_of("cf");
        cfb = value_of("cfb");
        cz = value_of("cz");
        c1 = value_of("c1");
        cp = value_of("cp");
        cin = value_of("cin");
        cmid = value_of("cmid");
        cvg = value_of("cvg");
        for (index = 0; index < 8; index++) rz[index] = given[parameter_index("rz0") + index];
        r1 = value_of("r1");
        rp = value_of("rp");
        rs1 = value_of("rs1");
        rs2 = value_of("rs2");
        for (index = 0; index < 3; index++) ctest[index] = given[parameter_index("ctest0") + index];
        a1 = value_of("a1");
        fp1 = value_of("fp1");
        hold_coupling = value_of("hold_coupling");
        a2 = value_of("a2");
        fp2 = value_of("fp2");
        vz_low = value_of("vz_low");
        vz_high = value_of("vz_high");
        out_rest = value_of("out_rest");
        out_low = value_of("out_low");
        out_high = value_of("out_high");
        idle_current = value_of("idle_current");
        noise_parallel = value_of("noise_parallel");
        noise_series = value_of("noise_series");
        noise_flicker = value_of("noise_flicker");
        noise_rz = value_of("noise_rz");
        noise_deboost = value_of("noise_deboost");
        rz_rp_sigma = value_of("rz_rp_sigma");
        wake_tau = value_of("wake_tau");
        out_pd = value_of("out_pd");
        if (cf <= 0 || cfb < 0 || hold_coupling < 0 || hold_coupling >= 1 || cz <= 0 || c1 <= 0 || cp <= 0 || cin <= 0 || r1 <= 0 || rp <= 0 || rs1 <= 0 || rs2 <= 0 ||
            a1 <= 0 || a2 <= 0 || fp1 <= 0 || fp2 <= 0 || cmid < 0 || cvg < 0 || wake_tau <= 0 ||
            noise_parallel < 0 || noise_series < 0 || noise_flicker < 0 || noise_rz < 0 || noise_deboost < 0)
            $fatal(1, "dunlin_model: a value in '%s' is out of its range", path);
    endtask

    // GAUSSIAN DRAWS
    integer random_seed;

    function automatic real gaussian();
        return $dist_normal(random_seed, 0, 1000000) * 1.0e-6;
    endfunction

    // SET-UP
    initial begin
        string path;
        int die;
        integer die_seed;
        real frequency;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "dunlin_model: no +params=FILE given");
        load(path);
        if (!$value$plusargs("seed=%d", random_seed)) $fatal(1, "dunlin_model: no +seed=N given for the noise");
        noise_on = !$test$plusargs("quiet");

        // +die=N draws one die's Rz/Rp from the measured spread; without it the die is typical
        rz_scale = 1.0;
        if ($value$plusargs("die=%d", die)) begin
            die_seed = die;
            rz_scale = 1.0 + rz_rp_sigma * $dist_normal(die_seed, 0, 1000000) * 1.0e-6;
        end

        v_in = 0;
        v_mid = 0;
        v_z = 0;
        v_g = 0;
        v_out = 0;
        bias = 1.0;
        foreach (v_plate[index]) v_plate[index] = TESTH;

        // A discrete white sequence of variance S / (2 STEP) has the one-sided density S
        series_drive = $sqrt(noise_series / (2.0 * STEP));
        parallel_drive = $sqrt(noise_parallel / (2.0 * STEP));
        rz_drive = $sqrt(noise_rz / (2.0 * STEP));
        deboost_drive = $sqrt(noise_deboost / (2.0 * STEP));
        frequency = FLICKER_LOWEST;
        foreach (flicker[pole]) begin
            flicker[pole] = $sqrt(noise_flicker * $ln(FLICKER_RATIO) / PI) * gaussian();
            flicker_decay[pole] = $exp(-2.0 * PI * frequency * STEP);
            flicker_drive[pole] = $sqrt(noise_flicker * $ln(FLICKER_RATIO) / PI * (1.0 - flicker_decay[pole] ** 2));
            frequency *= FLICKER_RATIO;
        end
        OUT = out_rest;
    end

    // NOISE SOURCES
    // White parallel current at IN, white plus flicker series voltage at the first stage's input,
    // white current across Rz and white voltage at the de-boost input
    task automatic draw_noise();
        real flicker_sum = 0;
        foreach (flicker[pole]) begin
            flicker[pole] = flicker_decay[pole] * flicker[pole] + flicker_drive[pole] * gaussian();
            flicker_sum += flicker[pole];
        end
        e_series = flicker_sum + series_drive * gaussian();
        i_parallel = parallel_drive * gaussian();
        i_rz = rz_drive * gaussian();
        e_deboost = deboost_drive * gaussian();
    endtask

    // ONE STEP
    // Both amplifiers' gain-bandwidth follows the bias current, which PD stops. After PD falls the
    // bias returns with wake_tau, and OUT climbs back from its power-down level.
    always #1 begin
        real target, v_next, i_in, v_z_next, v_out_next, d_in, d_mid, d_z, d_out, det, r_z, r1_now, rp_now, gap_mid, gap_in;
        real f1, f2;

        if (PD) bias = 0.0;
        else bias = 1.0 - (1.0 - bias) * $exp(-STEP / wake_tau);
        f1 = fp1 * bias;
        f2 = fp2 * bias;

        if (noise_on) draw_noise();
        else begin
            e_series = 0;
            i_parallel = 0;
            i_rz = 0;
            e_deboost = 0;
        end

        // Test charge: plates step from TESTH to TESTL while their bit is set
        i_in = -IDET + idle_current + i_parallel;
        foreach (v_plate[index]) begin
            target = PLATE[index] ? TESTL : TESTH;
            v_next = target + (v_plate[index] - target) * $exp(-STEP / PLATE_TAU);
            i_in += ctest[index] * (v_next - v_plate[index]) / STEP;
            v_plate[index] = v_next;
        end

        // First stage: single-pole OTA driving VZ from IN less the hold's share of it, Cf from IN
        // to MID, Rz with Cz from MID to VZ, and the stray cfb from IN to VZ
        r_z = rz[TRIM] * rz_scale;
        v_z_next = v_z + STEP * 2.0 * PI * f1 * (-a1 * ((1.0 - hold_coupling) * v_in + e_series) - v_z);
        if (v_z_next > vz_high) v_z_next = vz_high;
        if (v_z_next < vz_low) v_z_next = vz_low;
        d_z = v_z_next - v_z;

        // Charge at IN and at MID:
        //   (cin + cf + cfb) dIN - cf dMID = i dt + cfb dVZ
        //   -cf dIN + (cf + cz + cmid) dMID = cz dVZ - ((MID - VZ) / Rz - i_rz) dt
        gap_in = i_in * STEP + cfb * d_z;
        gap_mid = cz * d_z - ((v_mid - v_z) / r_z - i_rz) * STEP;
        det = (cin + cf + cfb) * (cf + cz + cmid) - cf * cf;
        d_in = ((cf + cz + cmid) * gap_in + cf * gap_mid) / det;
        d_mid = (cf * gap_in + (cin + cf + cfb) * gap_mid) / det;

        if (RST) begin
            // S1 and S2 clear IN, MID and VZ, and the shunts lie across R1 and Rp
            v_in = 0;
            v_mid = 0;
            v_z = 0;
            r1_now = r1 * rs1 / (r1 + rs1);
            rp_now = rp * rs2 / (rp + rs2);
        end else begin
            v_in += d_in;
            v_mid += d_mid;
            v_z = v_z_next;
            r1_now = r1;
            rp_now = rp;
        end

        // De-boost stage: R1 with C1 from VZ to VG, Rp with Cp from VG to OUT
        v_out_next = v_out + STEP * 2.0 * PI * f2 * (-a2 * (v_g + e_deboost) - v_out);
        if (out_rest + v_out_next > out_high) v_out_next = out_high - out_rest;
        if (out_rest + v_out_next < out_low) v_out_next = out_low - out_rest;
        d_out = v_out_next - v_out;
        v_g += (c1 * (RST ? 0.0 : d_z) + cp * d_out - STEP * ((v_g - v_z) / r1_now + (v_g - v_out) / rp_now)) / (c1 + cp + cvg);
        v_out = v_out_next;

        // In power-down the holds keep their levels and OUT sits at its own
        if (PD) begin
            v_in = 0;
            v_mid = 0;
            v_z = 0;
            v_g = 0;
            v_out = out_pd - out_rest;
        end

        OUT = out_rest + v_out;
    end

endmodule
