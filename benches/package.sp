* fulnar in its package: supply, steering and both ground leads, both modes
.include $ROOT/spice/fulnar.spice

* BOARD AND LEADS
* The supplies, the reference and both ports sit on the board; the chip reaches them through its leads.
* Each lead starts at 1 fH, the ideal supply against which every case is compared.
vcc board 0 {vdd}
lvcc board vcc 1f
vsteer steer_board 0 {vdd}
lsteer steer_board vcc_steer 1f
lgnd chip 0 1f
lrf chip_rf 0 1f
iref board ibias 100u

* CASE SET
* ground_case 0 takes the supply leads on ideal grounds, 1 the 0.3 nH vss lead and 2 the 0.1 nH
* vss_rf lead. Each set is a run of its own, so that a fault reruns only the set that its row reads.
.param ground_case=0
vcase case 0 {ground_case}
rcase case 0 1k

* GAIN STEP AND LOGIC PINS
* The controller's d_cosim model does not evaluate in a small-signal analysis, so the deck holds
* fulnar_ac and drives gain_lo and lo together, as the controller passes the request through.
vlv vdd_lv 0 {vdd_lv}
vrequest request 0 0
rrequest request gain_lo 1k
rlo request lo 1k
cflag flag 0 10f
xdut rfin rfout vcc ibias chip chip_rf vcc_steer vdd_lv gain_lo lo flag fulnar_ac

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
shell rm -f package.txt
echo "request vcc_lead vss_lead vss_rf_lead steer_lead s21_db s11_db k_min delta_max" > package.txt
let logic = @vlv[dc]
let case_number = @vcase[dc]
set case_set = $&case_number

* High gain with the request at 0, then low gain with it at the logic supply. vss_rf is ideal, as the
* design assumes, then 0.1 nH more. The first case of each pair of ground leads has no supply or
* steering lead, and with neither ground lead it is the ideal supply, which sets 0 and 1 both hold.
foreach request 0 $&logic
  alter vrequest dc = $request
  foreach rf 1e-15 0.1e-9
    alter lrf = $rf
    foreach ground 1e-15 0.3e-9
      alter lgnd = $ground
      foreach supply 1e-15 0.3e-9 0.44e-9 0.5e-9 0.7e-9 1e-9 1.5e-9
        set take = 0
        if $case_set = 0 & $rf < 1e-12 & $ground < 1e-12
          set take = 1
        end
        if $case_set = 1 & $rf < 1e-12 & ($ground > 1e-12 | $supply < 1e-12)
          set take = 1
        end
        if $case_set = 2 & $rf > 1e-12
          set take = 1
        end
        * A continue here left the inner loops at the first skipped case, so a condition holds the case
        if $take = 1
          set steer = 1e-9
          if $supply < 1e-12
            set steer = 1e-15
          end
          alter lvcc = $supply
          alter lsteer = $steer

          * BAND
          * Point 8 of the 17 is 2.44 GHz
          sp lin 17 2.40G 2.48G
          let s21 = db(s_2_1[8])
          let s11 = vecmax(db(s_1_1))
          set s21_db = $&s21
          set s11_db = $&s11

          * STABILITY
          sp dec 50 0.1G 30G
          let delta = s_1_1*s_2_2 - s_1_2*s_2_1
          let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
          let kmin = vecmin(k)
          let dmax = vecmax(mag(delta))
          echo "$request $supply $ground $rf $steer $s21_db $s11_db $&kmin $&dmax" >> package.txt
        end
      end
    end
  end
end
.endc
.end
