* Column bias at the column's pins, one output pair for each member of the column benches

xcolumn_bias vdd 0 ibias srcg srcc sinkg sinkc column_bias
xslot_victim vdd 0 srcg srcc sinkg sinkc iref_victim_pin ipre_victim_pin bias_slot units=1
xslot_neighbour vdd 0 srcg srcc sinkg sinkc iref_neighbour_pin ipre_neighbour_pin bias_slot units=1
xslot_group vdd 0 srcg srcc sinkg sinkc iref_group_pin ipre_group_pin bias_slot units=62
