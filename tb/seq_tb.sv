// ============================================================================
// seq_tb.sv   Self-checking testbench of the gain-screen sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_tb;

    // ---- Detector law -----------------------------------------------------------
    // dV = -k*a^2/(1 + s*a^2), a being the tone amplitude at the tap node times
    // the tap ratio, with s = 1/asat^2 carrying the sign of the bend. The values
    // are the model's fit at tt on the extracted core (model bench, lna/model.py).
    // The detector expands slightly there, so both s are negative.
    parameter real DET_K_IN   = 23.760;    // 1/V
    parameter real DET_S_IN   = -3.60;     // 1/V^2
    parameter real DET_K_OUT  = 25.551;    // 1/V
    parameter real DET_S_OUT  = -19.8;     // 1/V^2

    localparam real VDD      = 1.8;
    localparam real VREST    = VDD - 0.8;
    localparam real TAP_OUT  = 2.0 / 11.0;
    localparam real Z0       = 50.0;
    localparam real PIN_DBM  = -25.0;

    // ---- Parts on the load board ------------------------------------------------
    localparam real S21_GOOD = 13.95;    // dB, extracted core at tt
    localparam real S21_LOW  = 8.0;      // dB
    localparam real LEAK_OHM = 25.0;

    // ---- Tester programme of the macro bench ------------------------------------
    localparam real KTAP_DB    = 20.0 * $log10(11.0 / 2.0);
    localparam real DV_CHAR    = -7.3e-3;
    localparam real IN_SPAN    = 0.42;
    localparam real GAIN_LOW   = 12.3;
    localparam real GAIN_HIGH  = 19.0;
    localparam real T_PRESET   = 600.0;
    localparam real T_POWER    = 1350.0;
    localparam real T_TONE     = 700.0;
    localparam real T_SET      = 550.0;
    localparam real T_FILT     = 750.0;
    localparam real T_AVG      = 30.0;
    localparam real T_PHASE    = 800.0;
    localparam real T_BREAK    = 100.0;
    localparam real T_WIDTH    = 40.0;

    // Sample k of a phase reads the comparators about SAMPLE_LEAD + k*SAMPLE_GAP
    // after START rises, through the synchronisers
    localparam real SAMPLE_LEAD = 70.0;
    localparam real SAMPLE_GAP  = 300.0;
    localparam real UPSET_HALF  = 100.0;

    // A 150 pF meter settles fifteen times slower than the 10 pF one, and the
    // tester then waits 5 us before every reading and every START
    localparam real TAU_METER  = 25.0;
    localparam real TAU_SLOW   = 375.0;
    localparam real T_SLOW     = 5000.0;

    // ---- Comparators ------------------------------------------------------------
    localparam real TAU_FILTER  = 150.0;
    localparam real CMP_SLOW_NS = 200.0;
    localparam real CMP_SLOW_V  = 0.2e-3;
    localparam real CMP_FAST_NS = 140.0;
    localparam real CMP_FAST_V  = 1.7e-3;

    // ---- Pin delays and limits --------------------------------------------------
    localparam real CLK_DELAY   = 0.3;
    localparam real RST_DELAY   = 0.5;
    localparam real TEST_DELAY  = 0.6;
    localparam real START_DELAY = 0.8;
    localparam real CMP_DELAY   = 1.0;
    localparam real STEP        = 1.0;
    localparam real SAMPLE_STEP = 20.0;
    localparam real RUN_LIMIT   = 200000.0;

    // ---- Tester drive and sequencer pins ----------------------------------------
    logic clk_drive;
    logic rst_drive;
    logic test_drive;
    logic start_drive;
    logic above_q;
    logic below_q;
    bit   upset;
    bit   clk_run;

    wire CLK, RST_N, TEST, START, ABOVE_LO, BELOW_HI;
    wire DET_EN, SEL_IN, SEL_OUT, DONE, PASS;

    assign #(CLK_DELAY)   CLK      = clk_drive;
    assign #(RST_DELAY)   RST_N    = rst_drive;
    assign #(TEST_DELAY)  TEST     = test_drive;
    assign #(START_DELAY) START    = start_drive;
    assign #(CMP_DELAY)   ABOVE_LO = above_q & ~upset;
    assign #(CMP_DELAY)   BELOW_HI = below_q;

    lna_seq dut (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .TEST     (TEST),
        .START    (START),
        .ABOVE_LO (ABOVE_LO),
        .BELOW_HI (BELOW_HI),
        .DET_EN   (DET_EN),
        .SEL_IN   (SEL_IN),
        .SEL_OUT  (SEL_OUT),
        .DONE     (DONE),
        .PASS     (PASS)
    );

    // ---- Power-up copies without a clock edge -----------------------------------
    // Each copy keeps its power-up levels for the whole run: 0 with RST_N and
    // TEST low, 1 with RST_N high and TEST low, 2 with RST_N low and TEST high.
    logic [2:0] powerup_rst_drive;
    logic [2:0] powerup_test_drive;
    logic       powerup_clk_drive;
    wire  [2:0] powerup_rst_n, powerup_test;
    wire        powerup_clk;
    wire  [2:0] powerup_det_en, powerup_sel_in, powerup_sel_out, powerup_done, powerup_pass;

    assign #(RST_DELAY)  powerup_rst_n = powerup_rst_drive;
    assign #(TEST_DELAY) powerup_test  = powerup_test_drive;
    assign #(CLK_DELAY)  powerup_clk   = powerup_clk_drive;

    for (genvar i = 0; i < 3; i++) begin : powerup
        lna_seq sequencer (
            .CLK      (powerup_clk),
            .RST_N    (powerup_rst_n[i]),
            .TEST     (powerup_test[i]),
            .START    (1'b0),
            .ABOVE_LO (1'b0),
            .BELOW_HI (1'b0),
            .DET_EN   (powerup_det_en[i]),
            .SEL_IN   (powerup_sel_in[i]),
            .SEL_OUT  (powerup_sel_out[i]),
            .DONE     (powerup_done[i]),
            .PASS     (powerup_pass[i])
        );
    end

    // ---- Clock ------------------------------------------------------------------
    // 50 MHz with rising edges at 10 ns + 20 ns*n while clk_run is set. A
    // stopped clock holds its level.
    initial begin
        clk_drive = 1'b0;
        #10;
        forever begin
            if (clk_run) clk_drive = ~clk_drive;
            #10;
        end
    end

    // ---- Part and detector model ------------------------------------------------
    real part_s21_db   = S21_GOOD;
    real part_leak_ohm = 0.0;
    bit  part_dead_out = 1'b0;
    bit  tone_on       = 1'b0;
    real meter_tau     = TAU_METER;

    real vdet   = 0.0;
    real vth_lo = VDD - 0.75;
    real vth_hi = VDD - 0.75;
    real vdet_filtered   = 0.0;
    real vth_lo_filtered = VDD - 0.75;
    real vth_hi_filtered = VDD - 0.75;
    real above_since = -1.0;
    real below_since = -1.0;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real det_law(input real amplitude);
        real k, s;
        k = SEL_OUT === 1'b1 ? DET_K_OUT : DET_K_IN;
        s = SEL_OUT === 1'b1 ? DET_S_OUT : DET_S_IN;
        return -k * amplitude * amplitude / (1.0 + s * amplitude * amplitude);
    endfunction

    // A leak at the pad divides the source EMF against 50 ohm in parallel with
    // the leak, and the core's gain from PAD to RFOUT stays S21 (|1 + Gamma| = 1)
    function automatic real pad_amplitude();
        real emf, load;
        emf  = 2.0 * $sqrt(2.0 * Z0 * 1.0e-3 * 10.0 ** (PIN_DBM / 10.0));
        load = part_leak_ohm > 0.0 ? Z0 * part_leak_ohm / (Z0 + part_leak_ohm) : Z0;
        return tone_on ? emf * load / (Z0 + load) : 0.0;
    endfunction

    function automatic real tap_amplitude();
        real pad;
        pad = pad_amplitude();
        if (SEL_IN === 1'b1)                     return pad;
        if (SEL_OUT === 1'b1 && !part_dead_out)  return pad * 10.0 ** (part_s21_db / 20.0) * TAP_OUT;
        return 0.0;
    endfunction

    function automatic real turn_over_ns(input real overdrive);
        real fraction;
        fraction = (overdrive - CMP_SLOW_V) / (CMP_FAST_V - CMP_SLOW_V);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        return CMP_SLOW_NS + fraction * (CMP_FAST_NS - CMP_SLOW_NS);
    endfunction

    // A decision turns the output over once it has stood for the turn-over time
    // at the present overdrive, and a decision that flips back is forgotten
    task automatic comparator(input bit decision, input real overdrive,
                              inout logic state, inout real since);
        if (DET_EN !== 1'b1) begin
            state = 1'b0;
            since = -1.0;
        end else if (decision === state) begin
            since = -1.0;
        end else begin
            if (since < 0.0) since = $realtime;
            if ($realtime - since >= turn_over_ns(overdrive)) begin
                state = decision;
                since = -1.0;
            end
        end
    endtask

    // Each comparator input has its own RC of TAU_FILTER
    initial begin
        real filter;
        filter  = 1.0 - $exp(-STEP / TAU_FILTER);
        above_q = 1'b0;
        below_q = 1'b0;
        forever begin
            #(STEP);
            vdet = vdet + ((DET_EN === 1'b1 ? VREST + det_law(tap_amplitude()) : 0.0) - vdet)
                          * (1.0 - $exp(-STEP / meter_tau));
            vdet_filtered   += (vdet - vdet_filtered) * filter;
            vth_lo_filtered += (vth_lo - vth_lo_filtered) * filter;
            vth_hi_filtered += (vth_hi - vth_hi_filtered) * filter;
            comparator(vdet_filtered > vth_lo_filtered, magnitude(vdet_filtered - vth_lo_filtered),
                       above_q, above_since);
            comparator(vdet_filtered < vth_hi_filtered, magnitude(vdet_filtered - vth_hi_filtered),
                       below_q, below_since);
        end
    end

    // ---- Checks -----------------------------------------------------------------
    int    checks        = 0;
    int    failures      = 0;
    int    case_checks   = 0;
    int    case_failures = 0;
    string case_name     = "";

    task automatic check(input bit ok, input string what);
        checks++;
        case_checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("  %s: check failed at %0.1f ns: %s", case_name, $realtime, what);
        end
    endtask

    task automatic check_outputs(input logic det_en, input logic sel_in, input logic sel_out,
                                 input logic done, input logic pass, input string what);
        check({DET_EN, SEL_IN, SEL_OUT, DONE, PASS} === {det_en, sel_in, sel_out, done, pass},
              $sformatf("%s (DET_EN SEL_IN SEL_OUT DONE PASS %b%b%b%b%b, expected %b%b%b%b%b)",
                        what, DET_EN, SEL_IN, SEL_OUT, DONE, PASS,
                        det_en, sel_in, sel_out, done, pass));
    endtask

    task automatic case_begin(input string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    task automatic case_end();
        if (case_failures == 0 && case_checks == 1)
            $display("case %s: pass, 1 check", case_name);
        else if (case_failures == 0)
            $display("case %s: pass, %0d checks", case_name, case_checks);
        else
            $display("case %s: FAIL, %0d of %0d checks failed", case_name, case_failures, case_checks);
    endtask

    // ---- Unknown outputs --------------------------------------------------------
    // Every copy is watched from its first reset on, the first time that RST_N
    // and TEST are both known and one of them is low. An output that goes x or z
    // between two samples still marks the step.
    bit [3:0] reset_seen;
    bit [3:0] unknown_seen;
    int       unknown_outputs = 0;
    int       unknown_steps [4];

    function automatic logic [4:0] outputs_of(input int index);
        if (index == 3) return {DET_EN, SEL_IN, SEL_OUT, DONE, PASS};
        return {powerup_det_en[index], powerup_sel_in[index], powerup_sel_out[index],
                powerup_done[index], powerup_pass[index]};
    endfunction

    function automatic bit in_reset(input logic rst_n, input logic test);
        return ^{rst_n, test} !== 1'bx && !(rst_n && test);
    endfunction

    always @(RST_N or TEST)
        if (in_reset(RST_N, TEST)) reset_seen[3] = 1'b1;

    always @(powerup_rst_n or powerup_test)
        for (int i = 0; i < 3; i++)
            if (in_reset(powerup_rst_n[i], powerup_test[i])) reset_seen[i] = 1'b1;

    // Outputs are read 1 ps after they change, because the asynchronous reset
    // reaches the flops a few delta cycles after DET_EN has followed TEST
    always @(DET_EN or SEL_IN or SEL_OUT or DONE or PASS or
             powerup_det_en or powerup_sel_in or powerup_sel_out or powerup_done or powerup_pass) begin
        #0.001;
        for (int i = 0; i < 4; i++)
            if (reset_seen[i] && ^outputs_of(i) === 1'bx) unknown_seen[i] = 1'b1;
    end

    // One sample in each clock cycle, midway through the low phase, and one every
    // 20 ns while the clock is stopped
    initial begin
        for (int i = 0; i < 4; i++) unknown_steps[i] = 0;
        #5;
        forever begin
            #(SAMPLE_STEP);
            for (int i = 0; i < 4; i++) begin
                if (reset_seen[i] && (unknown_seen[i] || ^outputs_of(i) === 1'bx)) begin
                    unknown_outputs++;
                    unknown_steps[i]++;
                end
                unknown_seen[i] = 1'b0;
            end
        end
    end

    // ---- Tap overlap ------------------------------------------------------------
    int overlaps = 0;

    always @(SEL_IN or SEL_OUT)
        if (SEL_IN === 1'b1 && SEL_OUT === 1'b1) begin
            overlaps++;
            $display("  SEL_IN and SEL_OUT both high at %0.1f ns", $realtime);
        end

    // ---- Tester -----------------------------------------------------------------
    real t_power = T_POWER;
    real t_tone  = T_TONE;
    real t_set   = T_SET;
    real t_filt  = T_FILT;
    real reading_off_in, reading_in, reading_off_out, reading_out;
    real dv_in, dv_out;
    real in_lo, in_hi, out_lo, out_hi;
    int  upset_in_first  = -1;
    int  upset_in_last   = -1;
    int  upset_out_first = -1;
    int  upset_out_last  = -1;

    function automatic real lower(input real a, input real b);
        return a < b ? a : b;
    endfunction

    function automatic real upper(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // The meter is read as the mean of the last T_AVG of the wait
    task automatic meter(input real wait_ns, output real reading);
        real sum;
        int  count;
        #(wait_ns - T_AVG);
        sum   = 0.0;
        count = 0;
        repeat ($rtoi(T_AVG / STEP)) begin
            #(STEP);
            sum += vdet;
            count++;
        end
        reading = sum / count;
    endtask

    task automatic pulse_start();
        start_drive = 1'b1;
        #(T_WIDTH);
        start_drive = 1'b0;
    endtask

    // Holds ABOVE_LO low over samples first to last of the phase that the START
    // just raised begins, as a noise burst at the comparator would
    task automatic upset_samples(input int first, input int last);
        if (first >= 0) begin
            #(SAMPLE_LEAD + first * SAMPLE_GAP - UPSET_HALF);
            upset = 1'b1;
            #((last - first) * SAMPLE_GAP + 2.0 * UPSET_HALF);
            upset = 1'b0;
        end
    endtask

    task automatic start_phase(input int first, input int last);
        fork
            upset_samples(first, last);
        join_none
        pulse_start();
    endtask

    task automatic set_part(input real s21_db, input real leak_ohm, input bit dead_out,
                            input bit slow_meter);
        part_s21_db   = s21_db;
        part_leak_ohm = leak_ohm;
        part_dead_out = dead_out;
        meter_tau     = slow_meter ? TAU_SLOW : TAU_METER;
        t_power       = slow_meter ? T_SLOW : T_POWER;
        t_tone        = slow_meter ? T_SLOW : T_TONE;
        t_set         = slow_meter ? T_SLOW : T_SET;
        t_filt        = slow_meter ? T_SLOW : T_FILT;
        upset_in_first  = -1;
        upset_in_last   = -1;
        upset_out_first = -1;
        upset_out_last  = -1;
    endtask

    task automatic set_input_window();
        in_lo  = lower(reading_off_in + DV_CHAR * 10.0 ** (-IN_SPAN),
                       reading_off_in + DV_CHAR * 10.0 ** IN_SPAN);
        in_hi  = upper(reading_off_in + DV_CHAR * 10.0 ** (-IN_SPAN),
                       reading_off_in + DV_CHAR * 10.0 ** IN_SPAN);
        vth_lo = in_lo;
        vth_hi = in_hi;
    endtask

    // TEST low while the part is changed, a reset, TEST high, the tone-off
    // reading of the input tap with its window set from it, then the tone and
    // the tone-on reading
    task automatic screen_readings();
        tone_on    = 1'b0;
        test_drive = 1'b0;
        rst_drive  = 1'b0;
        #200;
        rst_drive = 1'b1;
        #20;
        test_drive = 1'b1;
        meter(T_PRESET, reading_off_in);
        set_input_window();
        meter(t_power - T_PRESET, reading_off_in);
        check_outputs(1, 1, 0, 0, 0, "idle at the input tap with the old result cleared");

        set_input_window();
        tone_on = 1'b1;
        meter(t_tone, reading_in);
        dv_in = reading_in - reading_off_in;
    endtask

    // The rest of the filter wait and START, up to the input hold
    task automatic screen_input();
        #(t_filt - t_tone);
        start_phase(upset_in_first, upset_in_last);
        #(T_PHASE - T_WIDTH);
        check_outputs(1, 1, 0, 0, 0, "held at the input tap");
    endtask

    // Tone off and START into the break, the output tap's tone-off reading and
    // its window, the tone and its reading, START, and the end of the phase
    // less 1 ns, where the result is read
    task automatic screen_output();
        tone_on = 1'b0;
        pulse_start();
        meter(T_BREAK + t_set - T_WIDTH, reading_off_out);
        check_outputs(1, 0, 1, 0, 0, "held at the output tap");

        out_lo = lower(reading_off_out + dv_in * 10.0 ** ((GAIN_LOW - KTAP_DB) / 10.0),
                       reading_off_out + dv_in * 10.0 ** ((GAIN_HIGH - KTAP_DB) / 10.0));
        out_hi = upper(reading_off_out + dv_in * 10.0 ** ((GAIN_LOW - KTAP_DB) / 10.0),
                       reading_off_out + dv_in * 10.0 ** ((GAIN_HIGH - KTAP_DB) / 10.0));
        vth_lo  = out_lo;
        vth_hi  = out_hi;
        tone_on = 1'b1;
        meter(t_tone, reading_out);
        dv_out = reading_out - reading_off_out;
        #(t_filt - t_tone);
        start_phase(upset_out_first, upset_out_last);
        #(T_PHASE - T_WIDTH - 1.0);
    endtask

    task automatic show_readings();
        $display("  %s: dV in %0.3f mV, dV out %0.3f mV, input window %0.3f to %0.3f mV, output window %0.3f to %0.3f mV",
                 case_name, 1e3 * dv_in, 1e3 * dv_out,
                 1e3 * (in_lo - reading_off_in), 1e3 * (in_hi - reading_off_in),
                 1e3 * (out_lo - reading_off_out), 1e3 * (out_hi - reading_off_out));
    endtask

    task automatic screen(input bit expect_pass);
        screen_readings();
        screen_input();
        screen_output();
        show_readings();
        if (expect_pass) check_outputs(1, 0, 1, 1, 1, "good part latches PASS");
        else             check_outputs(1, 0, 1, 1, 0, "part rejected with DONE");
    endtask

    // The three power-up copies: RST_N and TEST low, TEST low, and RST_N low with
    // TEST high, where DET_EN follows TEST
    task automatic check_powerup_copies(input string when);
        check(outputs_of(0) === 5'b00000, {"RST_N and TEST low ", when, ": every output known and low"});
        check(outputs_of(1) === 5'b00000, {"TEST low ", when, ": every output known and low"});
        check(outputs_of(2) === 5'b10000,
              {"RST_N low and TEST high ", when, ": DET_EN follows TEST, the rest known and low"});
    endtask

    // ---- Cases ------------------------------------------------------------------
    task automatic case_power_up();
        case_begin("power_up");
        #(5.0 - $realtime);
        check_powerup_copies("at power-up");
        check_outputs(0, 0, 0, 0, 0, "bench copy before its first clock edge");
        case_end();
    endtask

    task automatic case_good_part();
        case_begin("good_part");
        set_part(S21_GOOD, 0.0, 1'b0, 1'b0);
        screen(1'b1);
        check(reading_in < in_hi && reading_in > in_lo, "input reading inside its window");
        check(reading_out < out_hi && reading_out > out_lo, "output reading inside its window");
        case_end();
    endtask

    // Continues from a good part that has latched PASS
    task automatic case_parked_output();
        real parked;
        case_begin("parked_output");
        check_outputs(1, 0, 1, 1, 1, "output tap parked after DONE");
        meter(500.0, parked);
        check(magnitude(parked - reading_out) < 0.1e-3, "tester reads the output tap on the pin");
        pulse_start();
        #1000;
        check_outputs(1, 0, 1, 1, 1, "START after DONE ignored, output tap still parked");
        case_end();
    endtask

    // Continues from a parked part with PASS
    task automatic case_stopped_clock();
        case_begin("stopped_clock");
        check_outputs(1, 0, 1, 1, 1, "result latched before the clock stops");
        @(posedge clk_drive);
        clk_run = 1'b0;
        #100;
        check(CLK === 1'b1, "clock held high");
        test_drive = 1'b0;
        #20;
        check_outputs(0, 0, 0, 0, 0, "TEST dropped with CLK held: DONE and PASS cleared, no tap selected");
        #200;
        test_drive = 1'b1;
        #20;
        check_outputs(1, 0, 0, 0, 0, "TEST raised with CLK held: detector on, no tap selected");
        #1000;
        check_outputs(1, 0, 0, 0, 0, "clock still held after 1 us: no tap selected");
        clk_run = 1'b1;
        #100;
        check_outputs(1, 1, 0, 0, 0, "clock restarted: idle at the input tap");
        case_end();
    endtask

    task automatic case_rejected(input string name, input real s21_db, input bit dead_out);
        case_begin(name);
        set_part(s21_db, 0.0, dead_out, 1'b0);
        screen(1'b0);
        check(reading_in < in_hi && reading_in > in_lo, "input reading inside its window");
        check(reading_out > out_hi, "output reading above its window");
        case_end();
    endtask

    task automatic case_leaky_pad();
        case_begin("leaky_pad");
        set_part(S21_GOOD, LEAK_OHM, 1'b0, 1'b0);
        screen(1'b0);
        check(reading_in > in_hi, "input reading above its window (about 6 dB low)");
        check(reading_out < out_hi && reading_out > out_lo, "output reading inside its own window");
        case_end();
    endtask

    task automatic case_slow_meter();
        case_begin("slow_meter");
        set_part(S21_GOOD, 0.0, 1'b0, 1'b1);
        screen(1'b1);
        case_end();
        set_part(S21_GOOD, 0.0, 1'b0, 1'b0);
    endtask

    // A full screen, RST_N after DONE, a screen stopped by RST_N at the output
    // tap, and a new screen from the same readings
    task automatic case_reset_mid_screen();
        case_begin("reset_mid_screen");
        set_part(S21_GOOD, 0.0, 1'b0, 1'b0);
        screen(1'b1);
        rst_drive = 1'b0;
        #10;
        check_outputs(1, 0, 0, 0, 0, "RST_N after DONE: DONE and PASS cleared, no tap selected");
        #10;
        rst_drive = 1'b1;
        #(60.0 + T_SET);

        // The tone stays applied through the restarts, and the input window is set again
        vth_lo = in_lo;
        vth_hi = in_hi;
        screen_input();
        tone_on = 1'b0;
        pulse_start();
        #300;
        check_outputs(1, 0, 1, 0, 0, "second screen at the output tap");
        rst_drive = 1'b0;
        #10;
        check_outputs(1, 0, 0, 0, 0, "RST_N mid-screen: all cleared, detector on");
        #10;
        rst_drive = 1'b1;
        #(60.0 + T_SET);
        check_outputs(1, 1, 0, 0, 0, "back at the input tap after RST_N");

        vth_lo  = in_lo;
        vth_hi  = in_hi;
        tone_on = 1'b1;
        screen_input();
        screen_output();
        check_outputs(1, 0, 1, 1, 1, "new screen after RST_N latches PASS");
        case_end();
    endtask

    // One sample of each phase out of its window: the majority keeps PASS
    task automatic case_one_sample_out();
        case_begin("one_sample_out");
        set_part(S21_GOOD, 0.0, 1'b0, 1'b0);
        upset_in_first  = 1;
        upset_in_last   = 1;
        upset_out_first = 1;
        upset_out_last  = 1;
        screen(1'b1);
        case_end();
        set_part(S21_GOOD, 0.0, 1'b0, 1'b0);
    endtask

    // Two of the three output samples out of their window: rejected
    task automatic case_majority_out();
        case_begin("majority_out");
        set_part(S21_GOOD, 0.0, 1'b0, 1'b0);
        upset_out_first = 1;
        upset_out_last  = 2;
        screen(1'b0);
        case_end();
        set_part(S21_GOOD, 0.0, 1'b0, 1'b0);
    endtask

    task automatic case_no_overlap();
        case_begin("no_overlap");
        check(overlaps == 0, $sformatf("SEL_IN and SEL_OUT never high together (%0d overlaps)", overlaps));
        case_end();
    endtask

    task automatic case_unknown_outputs();
        $display("  unknown output steps: %0d on the bench copy, %0d, %0d and %0d on the power-up copies",
                 unknown_steps[3], unknown_steps[0], unknown_steps[1], unknown_steps[2]);
        case_begin("power_up_held");
        check_powerup_copies("since power-up");
        case_end();
    endtask

    // ---- Run --------------------------------------------------------------------
    initial begin
        powerup_rst_drive  = 3'b010;
        powerup_test_drive = 3'b100;
        powerup_clk_drive  = 1'b0;
        rst_drive          = 1'b0;
        test_drive         = 1'b0;
        start_drive        = 1'b0;
        clk_run            = 1'b1;

        case_power_up();
        case_good_part();
        case_parked_output();
        case_stopped_clock();
        case_rejected("low_gain", S21_LOW, 1'b0);
        case_leaky_pad();
        case_rejected("dead_output_tap", S21_GOOD, 1'b1);
        case_slow_meter();
        case_reset_mid_screen();
        case_one_sample_out();
        case_majority_out();
        #100;
        case_no_overlap();
        case_unknown_outputs();

        $display("seq_tb: %0d checks at %0.1f ns", checks, $realtime);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_tb: end of run");
        $finish;
    end

    initial begin
        #(RUN_LIMIT);
        $display("seq_tb: run limit of %0.0f ns reached", RUN_LIMIT);
        $fatal(1);
    end

endmodule
