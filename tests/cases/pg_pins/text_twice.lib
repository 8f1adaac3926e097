/* Liberty text with a pin that names its related_power_pin twice */
library ("text") {
    cell ("a") {
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_power_pin : "VDDC";
        }
    }
}
