abide-hold trim_sweep: follower offset over every trim code
.include ../cells/ota.spice
.include fixture.inc
.param vin=0.34
.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd_dig}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en ibias pmu_leg

* trim pins from the parameters
Vtrim5 trim5 0 {trim5*vdd_dig}
Vtrim4 trim4 0 {trim4*vdd_dig}
Vtrim3 trim3 0 {trim3*vdd_dig}
Vtrim2 trim2 0 {trim2*vdd_dig}
Vtrim1 trim1 0 {trim1*vdd_dig}
Vtrim0 trim0 0 {trim0*vdd_dig}

* follower at the middle of the input range
Vinp inp 0 {vin}
Xdut vdd 0 ibias en trim5 trim4 trim3 trim2 trim1 trim0 inp out out ota
CL out 0 10p

.op
.control
set wr_singlescale
set wr_vecnames
set appendwrite

* one operating point for each of the 64 codes, -0 and +0 apart
foreach sign 0 1
  foreach b4 0 1
    foreach b3 0 1
      foreach b2 0 1
        foreach b1 0 1
          foreach b0 0 1
            alterparam trim5 = $sign
            alterparam trim4 = $b4
            alterparam trim3 = $b3
            alterparam trim2 = $b2
            alterparam trim1 = $b1
            alterparam trim0 = $b0
            reset
            op
            let sign = $sign
            let magnitude = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
            let offset = v(out) - v(inp)
            wrdata trim_sweep.dat sign magnitude offset
            destroy
          end
        end
      end
    end
  end
end
.endc
.end
