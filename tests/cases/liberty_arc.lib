library ("known_tables") {
    cell ("test_buf") {
        pin ("A") {
            capacitance : 0.0020000000;
        }
        pin ("X") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.1000000000, 0.2000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("1.0000000000, 2.0000000000, 3.0000000000", \
                        "4.0000000000, 5.0000000000, 6.0000000000", \
                        "7.0000000000, 8.0000000000, 9.5000000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.1000000000, 0.2000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("1.0000000000, 2.0000000000", \
                        "4.0000000000, 5.0000000000", \
                        "7.0000000000, 8.0000000000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.1000000000, 0.2000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("1.0000000000, 2.0000000000, 3.0000000000", \
                        "4.0000000000, x, 6.0000000000", \
                        "7.0000000000, 8.0000000000, 9.5000000000");
                }
            }
        }
    }
}
