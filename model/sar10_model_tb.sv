// Record testbench of the converter model: one sine, ramp or DC record a run.

module sar10_model_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real Period = 62.5;                  // ns
    localparam int  Cycles = 16;                    // a conversion
    localparam real Conversion = Period * Cycles;
    localparam int  ResetCycles = 6;
    localparam real CommonMode = 0.5;
    localparam real Pi = 3.14159265358979323846;
    localparam int  SineConversions = 4096;
    localparam int  SineCycles = 2003;              // 489.0 kHz at 1 MS/s
    localparam real SineAmplitude = 0.891250938;    // -1 dBFS of 1.0 V peak differential
    localparam real SinePhase = 0.25;
    localparam int  RampConversions = 139264;       // about 131 a code over the ramp's 1065 LSB
    localparam real RampEnd = 1.04;                 // V differential, past full scale at both ends
    localparam int  SpareConversions = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = CommonMode;
    real        vinn = CommonMode;
    logic [9:0] code;
    logic       valid;
    logic       sample;

    sar10_model converter (
        .clk    (clk),
        .rst_n  (rst_n),
        .vinp   (vinp),
        .vinn   (vinn),
        .code   (code),
        .valid  (valid),
        .sample (sample)
    );

    typedef enum int {Sine, Ramp, Dc} record_kind;

    string      mode;
    record_kind kind;
    string out_path;
    string inputs_path;
    int    out_file;
    int    conversions;
    real   dc_inputs [$];
    int    recorded = 0;
    int    track_phases = 0;

    // Cycle 0 of the first conversion starts at the first rising edge after release, and it samples four
    // cycles later.
    localparam real Start = ResetCycles * Period + Period / 2;
    localparam real FirstSample = Start + 4 * Period;

    // INPUT
    function automatic real differential(real now);
        int index;
        case (kind)
            Sine:
                return SineAmplitude * $sin(2.0 * Pi * SineCycles * (now - FirstSample) / (SineConversions * Conversion)
                                            + SinePhase);
            Ramp:
                return -RampEnd + 2.0 * RampEnd * (now - FirstSample) / ((RampConversions - 1) * Conversion);
            default: begin
                // each input is set in the low half of cycle 14 of the conversion before, as on transistors
                index = $rtoi($floor((now - (Start - 1.5 * Period)) / Conversion));
                index = index < 0 ? 0 : (index >= dc_inputs.size() ? dc_inputs.size() - 1 : index);
                return dc_inputs[index];
            end
        endcase
    endfunction

    task automatic drive_input(real at);
        real difference;
        difference = differential(at);
        vinp = CommonMode + difference / 2.0;
        vinn = CommonMode - difference / 2.0;
    endtask

    // [-+]digits[.digits][e[-+]digits], nothing else on the line
    function automatic bit is_decimal(string text);
        int  i;
        bit  digits;
        i = 0;
        if (i < text.len() && (text[i] == "-" || text[i] == "+"))
            i++;
        digits = 0;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits = 1;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits = 1;
            end
        end
        if (!digits)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "-" || text[i] == "+"))
                i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits = 1;
            end
        end
        return digits && i == text.len();
    endfunction

    task automatic read_inputs(string path);
        int    file;
        int    line_number;
        string line;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sar10_model_tb: cannot open inputs file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (!is_decimal(line) || $sscanf(line, "%g", value) != 1)
                $fatal(1, "sar10_model_tb: %s:%0d: '%s' is not one differential input in volts", path, line_number,
                       line);
            dc_inputs.push_back(value);
        end
        $fclose(file);
        if (dc_inputs.size() == 0)
            $fatal(1, "sar10_model_tb: %s holds no input", path);
    endtask

    // SET-UP
    initial begin
        if (!$value$plusargs("mode=%s", mode))
            mode = "";
        if (mode == "sine")
            kind = Sine;
        else if (mode == "ramp")
            kind = Ramp;
        else if (mode == "dc")
            kind = Dc;
        else
            $fatal(1, "sar10_model_tb: +mode=sine, ramp or dc is required");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "sar10_model_tb: +out=FILE is required");
        case (kind)
            Sine: conversions = SineConversions;
            Ramp: conversions = RampConversions;
            default: begin
                if (!$value$plusargs("inputs=%s", inputs_path))
                    $fatal(1, "sar10_model_tb: +inputs=FILE is required in dc mode");
                read_inputs(inputs_path);
                conversions = dc_inputs.size();
            end
        endcase
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "sar10_model_tb: cannot write %s", out_path);
    end

    // CLOCK AND RESET
    // The input takes its value for the next clock edge a quarter period ahead, so that the model never
    // reads it in the same time step as it changes.
    initial begin
        for (int half = 1; ; half++) begin
            if (half > 2 * Cycles * (ResetCycles + conversions + SpareConversions))
                $fatal(1, "sar10_model_tb: no record after %0d clock cycles", half / 2);
            #(Period / 4);
            drive_input(half * Period / 2);
            #(Period / 4);
            clk = ~clk;
        end
    end

    initial begin
        #(ResetCycles * Period + Period / 4);
        rst_n = 1'b1;
    end

    // RECORD
    // A code is read when the next track phase starts, and the first conversion after release must be valid.
    always @(posedge sample) begin
        track_phases++;
        if (track_phases >= 2) begin
            if (!valid)
                $fatal(1, "sar10_model_tb: conversion %0d ended without valid", track_phases - 1);
            $fdisplay(out_file, "%0d", code);
            recorded++;
            if (recorded == conversions) begin
                $fdisplay(out_file, "end %s %0d", mode, conversions);
                $fclose(out_file);
                $finish;
            end
        end
        if (track_phases > conversions + SpareConversions)
            $fatal(1, "sar10_model_tb: no record after %0d track phases", track_phases);
    end

endmodule
