/* Liberty text with a bus group */
library ("text") {
    cell ("a") {
        bus ("D") {
            bus_type : "bus2";
        }
    }
}
