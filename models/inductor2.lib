* inductor2 spiral of IHP SG13G2, lumped model (doc/inductor_model.rst)

* The netlist must set rsh_tm2, the TopMetal2 sheet resistance at 27 C (ohm/sq).
* caps=0 removes every capacitance, for netlists that write the spiral's capacitors outside.
* lscale scales the series L for sensitivity runs, and stays 1 in every design.
.subckt inductor2 LA LB sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 caps=1 lscale=1

* stack below TopMetal2, from libs.tech/parasitics/itf/sg13g2_typ.itf (um, ohm)
.param t_tm2 = 3.0
.param t_tm1 = 2.0
.param sheet_ratio = 1.6363636363636365
.param r_via = 1.1
.param h_tm2 = 11.63
.param er_tm2 = 4.176955328118803
.param h_tm1 = 6.83
.param er_tm1 = 4.232789755775314
.param er_side = 4.1
.param h_via = 2.8
.param er_via = 4.1

* silicon and PCell constants, as in violet_match/kits/ihp_sg13g2.py
.param sigma_si = 2.0
.param er_si = 11.9
.param lead_out = 30

.param eps0 = 8.8541878128e-12
.param mu0 = 1.2566370614359173e-06
.param freq = 2.44e9
.param pi = 3.141592653589793
.param octagon_perimeter = {8*(sqrt(2) - 1)}
.param octagon_area = {2*(sqrt(2) - 1)}

* geometry in um, snapped as the PCell snaps it
.param wu = {floor(w*1e8 + 0.001)*0.01}
.param su = {floor(s*2e8 + 0.001)*0.005}
.param du = {floor(d*1e8 + 0.001)*0.01}
.param n = {nr_r}
.param xcross = {floor((wu/sqrt(2) + su/2)/0.005 + 0.001)*0.005}
.param xvia = {xcross + floor(su*0.4143/0.005 + 0.001)*0.005 + 0.02}
.param dmin1 = {floor(((su + 2*wu)*(1 + sqrt(2))/2 + 0.02)/0.005 + 0.001)*0.01}
.param dmin2 = {floor(((xvia + wu)*2*(1 + sqrt(2)) + 0.01)/0.005 + 0.001)*0.005}
.param dmin3 = {floor((((xvia - 0.02)*2 + 2*su + 4*wu)*(1 + sqrt(2)))/0.005 + 0.001)*0.005}
.param dmin = {n < 1.5 ? dmin1 : (n < 2.5 ? dmin2 : dmin3)}

* below these minimums the PCell draws something else, so refuse the instance
.if ((wu < 1.999999) || (su < 2.099999) || (du < dmin - 1e-6) || (n < 1) || (n != floor(n)))
r_geometry_below_pcell_minimum LA LA 1 inductor2_geometry_below_pcell_minimum
.endif

.param pitch = {wu + su + 0.01}
.param outer = {du + 2*wu + 2*(n - 1)*pitch}

* the fitted L terms hold inside passives.FITTED only, so refuse the instance outside it
.if ((wu > 20.000001) || (su > 4.000001) || (n > 10) || (outer > 300.000001))
r_geometry_outside_fitted_range LA LA 1 inductor2_geometry_outside_fitted_range
.endif
.param lead_x = {n < 2.5 ? (wu + su)/2 : xvia + 1.5*wu + su}
.param lead = {lead_out + (n - 1)*(wu + su) + wu/2}
.param winding = {octagon_perimeter*n*(du + wu + (n - 1)*pitch) - 2*lead_x}
.param crossing = {(n - 1)*(2*xvia + wu)}
.param on_tm2 = {winding - crossing + (n < 1.5 ? 2*lead : 0)}
.param on_tm1 = {crossing + (n < 1.5 ? 0 : 2*lead)}

* vias a side, rounded half to even as the PCell's Python does (w = 5.82 um gives 2, not 3)
.param via_side = {(wu + 0.06)/1.96 - 0.5}
.param via_floor = {floor(via_side)}
.param via_fraction = {via_side - via_floor}
.param vias = {via_fraction > 0.5 ? via_floor + 1 : (via_fraction < 0.5 ? via_floor : via_floor + via_floor - 2*floor(via_floor/2))}
.param arrays = {n < 1.5 ? 0 : 2*n}

* series R at 27 C and 2.44 GHz, with TopMetal1 at the typical ratio to rsh_tm2
.param rsh_tm1 = {rsh_tm2*sheet_ratio}
.param y_tm2 = {2*t_tm2/(sqrt(rsh_tm2*t_tm2*1e-6/(pi*freq*mu0))*1e6)}
.param y_tm1 = {2*t_tm1/(sqrt(rsh_tm1*t_tm1*1e-6/(pi*freq*mu0))*1e6)}
.param skin_tm2 = {y_tm2/2*(sinh(y_tm2) + sin(y_tm2))/(cosh(y_tm2) - cos(y_tm2))}
.param skin_tm1 = {y_tm1/2*(sinh(y_tm1) + sin(y_tm1))/(cosh(y_tm1) - cos(y_tm1))}
.param r_series = {rsh_tm2*on_tm2/wu*skin_tm2 + rsh_tm1*on_tm1/wu*skin_tm1 + arrays*r_via/(vias*vias)}

* series L: a current sheet n whole pitches wide, Rosa's corrections from the sheet to n strips,
* the inner turn opened where the leads join, the leads' loop, and the terms fitted to the
* Greenhouse reference (LEAD_FIT and CORNER_FIT in violet_match/passives.py)
.param share = {n < 1.5 ? wu : pitch}
.param mean_um = {du + wu + (n - 1)*pitch}
.param fill = {n*share/mean_um}
.param sheet = {mu0*n*n*mean_um*1e-6*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}
.param length_um = {octagon_perimeter*n*mean_um}
.param rosa_a = {ln(0.2235*(wu + t_tm2)/(exp(-1.5)*share))}
.param e1 = 0.1137056389
.param e2 = 0.0219806038
.param e3 = 0.0094736366
.param e4 = 0.0052749346
.param e5 = 0.0033603882
.param e6 = 0.0023278042
.param e7 = 0.0017076729
.param e8 = 0.0013061752
.param e9 = 0.0010313581
.param rosa_b = {2/n*(max(n - 1, 0)*e1 + max(n - 2, 0)*e2 + max(n - 3, 0)*e3 + max(n - 4, 0)*e4 + max(n - 5, 0)*e5 + max(n - 6, 0)*e6 + max(n - 7, 0)*e7 + max(n - 8, 0)*e8 + max(n - 9, 0)*e9)}
.param l_closed = {sheet - 2e-7*length_um*1e-6*(rosa_a + rosa_b)}
.param gap = {2*lead_x}
.param l_gap = {2e-7*gap*1e-6*(ln(2*gap/(wu + t_tm2)) + 0.5 + (wu + t_tm2)/(3*gap))}
.param l_opened = {l_closed*(1 - 2*gap/length_um) + l_gap}
.param t_lead = {n < 1.5 ? t_tm2 : t_tm1}
.param lead_ratio = {lead/(2*lead_x)}
.param l_own = {2e-7*lead*1e-6*(ln(2*lead/(wu + t_lead)) + 0.5 + (wu + t_lead)/(3*lead))}
.param l_mutual = {2e-7*lead*1e-6*(ln(lead_ratio + sqrt(1 + lead_ratio*lead_ratio)) - sqrt(1 + 1/(lead_ratio*lead_ratio)) + 1/lead_ratio)}
.param l_fitted = {2e-7*1e-6*(gap*(0.363 + 3.488*(n - 1) - 2.490*ln(mean_um/gap)) + 5.969*n*(wu + t_tm2))}
.param l_series = {l_opened + 2*(l_own - l_mutual) + l_fitted}

* oxide: footprint plate with edge fringe, and the leads outside the winding
.param edge_tm2 = {1.40*exp(0.222*ln(t_tm2/h_tm2))}
.param h_lead = {n < 1.5 ? h_tm2 : h_tm1}
.param er_lead = {n < 1.5 ? er_tm2 : er_tm1}
.param edge_lead = {1.40*exp(0.222*ln(t_lead/h_lead))}
.param c_plate = {eps0*er_tm2*(octagon_area*(outer*outer - du*du)/h_tm2 + edge_tm2*octagon_perimeter*(outer + du))*1e-6}
.param c_lead = {eps0*er_lead*lead_out*(1.15*wu/h_lead + 2*edge_lead)*1e-6}
.param c_oxide = {(c_plate + 2*c_lead)/2}

* substrate: spreading into a half space of silicon
.param r_spread = {1/(4*sigma_si*outer*sqrt(octagon_area/pi)*1e-6)}
.param r_substrate = {2*r_spread}
.param c_substrate = {eps0*er_si/sigma_si/r_substrate}

* winding: capacitances weighted by the square of their share of the end-to-end voltage
.param squares = {(n - 1)*n*(2*n - 1)/6}
.param cubes = {((n - 1)*n/2)*((n - 1)*n/2)}
.param gaps = {((du + 2*wu + su)*squares + 2*pitch*((n - 1)*squares - cubes))/(n*n)}
.param c_lateral = {eps0*er_side*t_tm2/su*octagon_perimeter*gaps*1e-6}
.param c_overlap = {eps0*er_via*wu*wu/h_via*1e-6}
.param even = {floor((n - 1)/2)}
.param odd = {floor(n/2)}
.param under = {even*(even + 1)*(2*even + 1)/6 + (n - 1)*n*(2*n - 1)/6 - (n - 1 - odd)*(n - odd)*(2*(n - 1 - odd) + 1)/6}
.param c_beside = {eps0*er_side*t_lead/(2*lead_x - wu)*lead_out*1e-6}
.param c_winding = {c_lateral + c_overlap*squares/(n*n) + 2*c_overlap*under/(n*n) + c_beside}

.model inductor2_metal r (tc1=3.8e-3 tnom=27)
l_series LA mid {lscale*l_series}
r_series mid LB inductor2_metal r={r_series}
c_winding LA LB {caps*c_winding}
c_oxide_a LA sub_a {caps*c_oxide}
r_substrate_a sub_a sub {r_substrate}
c_substrate_a sub_a sub {caps*c_substrate}
c_oxide_b LB sub_b {caps*c_oxide}
r_substrate_b sub_b sub {r_substrate}
c_substrate_b sub_b sub {caps*c_substrate}
.ends inductor2
