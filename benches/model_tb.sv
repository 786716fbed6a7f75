// Testbench of the real-number model: one tone, two tones or a power sweep
`timescale 1ps / 1fs

module model_tb;

  parameter real GM0 = 2.7e-3;
  parameter real V3 = 0.5;
  parameter real KSW = 0.85;
  parameter real RL = 1.9e3;
  parameter real TAU = 2.5e-9;
  parameter real ABUF = 0.93;
  parameter real V3_OUT = 1.0e3;
  parameter real PIN_RATIO = 1.0;    // RF pin voltage over source EMF at the RF

  localparam real PI = 3.14159265358979;
  localparam real STEP = 10.0;
  localparam real RF_HZ = 2.455e9;
  localparam real RF2_HZ = 2.456e9;
  localparam real SOURCE_OHMS = 100.0;

  real v_rf;
  real v_bb;
  real amplitude;
  real second;
  real t_level;

  lugmix_mixer #(
      .GM0(GM0), .V3(V3), .KSW(KSW), .RL(RL), .TAU(TAU), .ABUF(ABUF), .V3_OUT(V3_OUT),
      .STEP(STEP)
  ) dut (
      .v_rf(v_rf), .offset(0.0), .v_bb(v_bb)
  );

  function automatic real pin_amplitude(input real dbm);
    return PIN_RATIO * $sqrt(8.0 * SOURCE_OHMS * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real seconds();
    return $realtime * 1.0e-12;
  endfunction

  // RF source
  // The input moves half a step off the model's update, so the order of the two
  // processes never matters.
  initial begin
    v_rf = 0.0;
    amplitude = 0.0;
    second = 0.0;
    t_level = 0.0;
    #(STEP / 2);
    forever begin
      v_rf = amplitude * $cos(2.0 * PI * RF_HZ * (seconds() - t_level))
           + second * $cos(2.0 * PI * RF2_HZ * (seconds() - t_level));
      #(STEP);
    end
  end

  string mode;
  string path;
  integer file;
  real dbm;
  real first_dbm;
  real last_dbm;
  real step_dbm;
  real stop;
  real settle;
  real window;
  integer every;
  integer count;

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path)) begin
      $display("model_tb: needs +mode= and +out=");
      $fatal(1);
    end
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("model_tb: cannot write %s", path);
      $fatal(1);
    end

    if (mode == "tone") begin
      // the gain bench's tone and length
      if (!$value$plusargs("dbm=%f", dbm)) $fatal(1, "tone needs +dbm=");
      amplitude = pin_amplitude(dbm);
      stop = 300.0e-9;
      while (seconds() < stop) begin
        #(STEP);
        $fwrite(file, "%.6e %.9e %.9e\n", seconds(), v_rf, v_bb);
      end

    end else if (mode == "twotone") begin
      // tones at 5 and 6 MHz, products at 4 and 7 MHz, all whole in 1 us
      if (!$value$plusargs("dbm=%f", dbm)) $fatal(1, "twotone needs +dbm=");
      amplitude = pin_amplitude(dbm);
      second = amplitude;
      stop = 1.1e-6;
      while (seconds() < stop) begin
        #(STEP);
        $fwrite(file, "%.6e %.9e\n", seconds(), v_bb);
      end

    end else if (mode == "sweep") begin
      // one tone a level, each settled and then one IF period long
      if (!$value$plusargs("first=%f", first_dbm) || !$value$plusargs("last=%f", last_dbm)
          || !$value$plusargs("step=%f", step_dbm))
        $fatal(1, "sweep needs +first=, +last= and +step=");
      settle = 40.0e-9;
      window = 200.0e-9;
      every = 10;
      for (dbm = first_dbm; dbm <= last_dbm + 1.0e-9; dbm = dbm + step_dbm) begin
        t_level = seconds();
        amplitude = pin_amplitude(dbm);
        count = 0;
        while (seconds() < t_level + settle + window + 1.0e-9) begin
          #(STEP);
          count = count + 1;
          if (seconds() >= t_level + settle - 1.0e-9 && count % every == 0)
            $fwrite(file, "%.4f %.6e %.9e\n", dbm, seconds() - t_level - settle, v_bb);
        end
      end

    end else begin
      $display("model_tb: unknown mode %s", mode);
      $fatal(1);
    end

    $fclose(file);
    $finish;
  end

endmodule
