/* Liberty text with two pins in one group and continued attributes */
library ("text") {
    cell ("a") {
        pg_pin ("VDDC") {
            pg_type : "backup_power";
        }
        pin (A, "B") {
            direction : input;
            related_power_pin \
                : "VDDC";
            related_ground_pin : VGND;
        }
        pin ("Y") {
            direction : output;
            values ("1, 2", \
                    "3, 4");
        }
    }
}
